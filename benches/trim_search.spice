* f0 trim search, shared by every biquad bench: benches/netlist.sh puts it in place of the
* bench's "*@trim_search" line, after the operating point at the corner, with the code bits
* and the target f0 filled in from the trim's sizing. It needs VTRIM0 up on the code pins,
* IIN3 into IN3, VOUT holding OUT at 0 V and BTEMPER putting temper on node temp_sense. It
* leaves the code applied, the corner's temperature back, and IIN3 at zero AC.
let trim_tmp = v(temp_sense)
set trim_corner_temp = "$&trim_tmp"
let trim_tmp = @vdd[dc]
set trim_vhi = "$&trim_tmp"
let trim_tmp = @vss[dc]
set trim_vlo = "$&trim_tmp"
set trim_top = @TRIM_TOP@
set trim_target = @TRIM_TARGET@

* The search runs at 27 C. A change of temperature through alterparam would need reset, which
* returns the circuit to the deck's temperature, so the code is stepped with alter on the
* code sources and the temperature with option temp
option temp=27
*@checked op
let trim_tmp = v(temp_sense)
set trim_search_temp = "$&trim_tmp"
alter @iin3[acmag]=1

* bisection for the greatest code whose low-pass f0 is at or above the target (f0 falls as C
* rises), then the nearer of that code and the next; an end of the range stands for a code
* whose f0 is beyond the target on its side
set trim_low = -1
set trim_high = @TRIM_END@
set trim_f_low = 0
set trim_f_high = 0
while $trim_high - $trim_low > 1
  let trim_tmp = floor(($trim_low + $trim_high) / 2)
  set trim_code = "$&trim_tmp"
  foreach trim_bit @TRIM_BITS@
    let trim_tmp = $trim_vlo + (floor($trim_code / 2^$trim_bit) - 2 * floor($trim_code / 2^($trim_bit + 1))) * ($trim_vhi - $trim_vlo)
    alter @vtrim{$trim_bit}[dc] = trim_tmp
  end
  *@checked ac dec 50 100 2meg
  let trim_turn = abs(cph(i(vout)) - cph(i(vout))[0])
  meas ac trim_f0 when trim_turn=1.5707963 cross=1
  set trim_f = "$&trim_f0"
  echo trim_step code $trim_code f0 $trim_f
  if $trim_f >= $trim_target
    set trim_low = "$trim_code"
    set trim_f_low = "$trim_f"
  else
    set trim_high = "$trim_code"
    set trim_f_high = "$trim_f"
  end
end

if $trim_low < 0
  set trim_code = 0
else
  if $trim_high > $trim_top
    set trim_code = "$trim_top"
  else
    let trim_tmp = abs($trim_f_low - $trim_target) <= abs($trim_f_high - $trim_target)
    if trim_tmp
      set trim_code = "$trim_low"
    else
      set trim_code = "$trim_high"
    end
  end
end
foreach trim_bit @TRIM_BITS@
  let trim_tmp = $trim_vlo + (floor($trim_code / 2^$trim_bit) - 2 * floor($trim_code / 2^($trim_bit + 1))) * ($trim_vhi - $trim_vlo)
  alter @vtrim{$trim_bit}[dc] = trim_tmp
end
alter @iin3[acmag]=0

* back to the corner's temperature
option temp=$trim_corner_temp
*@checked op
let trim_tmp = v(temp_sense)
set trim_measure_temp = "$&trim_tmp"
echo trim_code = $trim_code
echo trim_code_max = $trim_top
echo trim_temp_search = $trim_search_temp
echo trim_temp_measure = $trim_measure_temp
