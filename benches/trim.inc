* tank trim search, run before the deck's own analysis
* each code gets an ac point at the carrier with the source of the board's search switched in,
* and the code with the largest carrier at lna_out per volt of source is kept. a deck may set
* trim_codes in a control block ahead of this one to change the order, and carrier and lna_out
* (benches/band.inc) for another band

.control
if $?trim_codes = 0
  set trim_codes = ( 0 1 2 3 4 5 6 7 )
end
if $?carrier = 0
  set carrier = 868e6
end
if $?lna_out = 0
  set lna_out = xdut.xcore.lna_out
end
set trim_best = -1
set trim_best_gain = 0
alterparam trim_ac = 1
foreach trim_try $trim_codes
  alterparam trim_code = $trim_try
  reset
  save v($lna_out) v(xboard.emf)
  ac lin 1 $carrier $carrier
  * a failed let leaves the -1, so a missing node or a zero source drops the code
  let trim_gain = -1
  let trim_gain = mag(v($lna_out)) / mag(v(xboard.emf))
  if trim_gain > $trim_best_gain & trim_gain < 1e6
    set trim_best = $trim_try
    set trim_best_gain = "$&trim_gain"
  end
end
if $trim_best < 0
  echo "trim: no code gave a carrier at lna_out"
  quit 1
end
alterparam trim_code = $trim_best
alterparam trim_ac = 0
delete all
destroy all
reset
let trim_gain_db = 20 * log10($trim_best_gain)
echo "trim_code = $trim_best"
echo "trim_gain_db = $&trim_gain_db"
.endc
