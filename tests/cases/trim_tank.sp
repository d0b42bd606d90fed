trim search on a tank whose best code is 5
.include trim_tank.inc
.end
