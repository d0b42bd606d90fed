trim search on a tank whose best code is 1, codes tried from 7 down
.control
set trim_codes = ( 7 6 5 4 3 2 1 0 )
.endc
.include trim_tank.inc
.param tank_best=1
.end
