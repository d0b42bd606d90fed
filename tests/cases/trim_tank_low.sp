trim search on a tank whose best code is 1
.include trim_tank.inc
.param tank_best=1
.end
