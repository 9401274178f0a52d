pad_odt termination resistance testbench
* ----------------------------------------------------------------------------
* pad_odt_tb.sp   Termination resistance at 125 and 250 mV
* ----------------------------------------------------------------------------
.include header.spice
.param wire_scale=1
.include ../cells/pad_odt.sp

* supply and enable
Vvdd  vdd  0  {vdd}
Ven   en   0  {vdd}

* forced pad voltage
Vpad  pad  0  0.125

Xodt  pad  en  vdd  0  pad_odt

.control
set num_threads=1

* enabled leg
dc Vpad 0.125 0.25 0.125
let r = v(pad) / (-i(Vpad))
let r125 = r[0]
let r250 = r[1]
set ron_125 = "$&r125"
set ron_250 = "$&r250"

* disabled leg
alter Ven dc = 0
dc Vpad 0.125 0.25 0.125
let r = v(pad) / (-i(Vpad))
let r125 = r[0]
let r250 = r[1]
set roff_125 = "$&r125"
set roff_250 = "$&r250"

echo "kg_ron_125 = $ron_125"
echo "kg_ron_250 = $ron_250"
echo "kg_roff_125 = $roff_125"
echo "kg_roff_250 = $roff_250"

* wide window at every corner, catches a missing leg or a lost rscale
let fails = 0
let ron_low = $ron_125
let ron_high = $ron_250
let roff_low = $roff_125
let roff_high = $roff_250
if ron_low < 30 or ron_high < 30 or ron_low > 55 or ron_high > 55
  echo FAIL enabled termination out of 30..55 ohm
  let fails = fails + 1
end
if roff_low < 8000 or roff_high < 8000 or roff_low > 12000 or roff_high > 12000
  echo FAIL disabled termination out of 8..12 kohm
  let fails = fails + 1
end
echo "kg_fails = $&fails"
.endc
.end
