capture check missing-input test
* ----------------------------------------------------------------------------
* capture_check_missing_tb.sp   Check run with one word bit absent
* ----------------------------------------------------------------------------
* Net w3 is left out on purpose, so this run must fail with a named input.
* Word clock rises at 1, 2, 4 and 5 ns. Set a has a setup of 30 ps and a hold
* of 45 ps, set b the reverse.

.param vdd=1
.param case=1

* ----------------------------------------------------------------------------
* Word bits
* ----------------------------------------------------------------------------

Va0 a0 0 PWL(0 0 0.9450n 0 0.9550n 1 1.0600n 1 1.0700n 0 4.0600n 0 4.0700n 1)
Va1 a1 0 PWL(0 0 1.0630n 0 1.0730n 1 4.0630n 1 4.0730n 0)
Va2 a2 0 PWL(0 0 0.9390n 0 0.9490n 1 1.0660n 1 1.0760n 0 1.9390n 0 1.9490n 1 4.0660n 1
+ 4.0760n 0)
Va3 a3 0 PWL(0 0 0.9650n 0 0.9750n 1 1.0690n 1 1.0790n 0 4.0690n 0 4.0790n 1)
Va4 a4 0 PWL(0 0 1.0720n 0 1.0820n 1 4.0720n 1 4.0820n 0)
Va5 a5 0 PWL(0 0 1.0400n 0 1.0500n 1 1.9300n 1 1.9400n 0 3.9300n 0 3.9400n 1 4.0400n 1
+ 4.0500n 0 4.9300n 0 4.9400n 1)
Va6 a6 0 PWL(0 0 1.0780n 0 1.0880n 1 4.0780n 1 4.0880n 0)
Va7 a7 0 PWL(0 0 0.9240n 0 0.9340n 1 1.0810n 1 1.0910n 0 1.9240n 0 1.9340n 1 3.9240n 1
+ 3.9340n 0 4.0810n 0 4.0910n 1 4.9240n 1 4.9340n 0)
Vb0 b0 0 PWL(0 0 0.9300n 0 0.9400n 1 1.0450n 1 1.0550n 0 4.0450n 0 4.0550n 1)
Vb1 b1 0 PWL(0 0 1.0480n 0 1.0580n 1 4.0480n 1 4.0580n 0)
Vb2 b2 0 PWL(0 0 0.9240n 0 0.9340n 1 1.0510n 1 1.0610n 0 1.9240n 0 1.9340n 1 4.0510n 1
+ 4.0610n 0)
Vb3 b3 0 PWL(0 0 0.9500n 0 0.9600n 1 1.0540n 1 1.0640n 0 4.0540n 0 4.0640n 1)
Vb4 b4 0 PWL(0 0 1.0570n 0 1.0670n 1 4.0570n 1 4.0670n 0)
Vb5 b5 0 PWL(0 0 1.0250n 0 1.0350n 1 1.9150n 1 1.9250n 0 3.9150n 0 3.9250n 1 4.0250n 1
+ 4.0350n 0 4.9150n 0 4.9250n 1)
Vb6 b6 0 PWL(0 0 1.0630n 0 1.0730n 1 4.0630n 1 4.0730n 0)
Vb7 b7 0 PWL(0 0 0.9090n 0 0.9190n 1 1.0660n 1 1.0760n 0 1.9090n 0 1.9190n 1 3.9090n 1
+ 3.9190n 0 4.0660n 0 4.0760n 1 4.9090n 1 4.9190n 0)

Bw0  w0 0 V = case == 2 ? v(b0) : v(a0)
Bw1  w1 0 V = case == 2 ? v(b1) : v(a1)
Bw2  w2 0 V = case == 2 ? v(b2) : v(a2)
Bw4  w4 0 V = case == 2 ? v(b4) : v(a4)
Bw5  w5 0 V = case == 2 ? v(b5) : v(a5)
Bw6  w6 0 V = case == 2 ? v(b6) : v(a6)
Bw7  w7 0 V = case == 2 ? v(b7) : v(a7)

* ----------------------------------------------------------------------------
* Word clock
* ----------------------------------------------------------------------------
* Case 4 drops the last rise, case 6 dips in the gap at the second clear.

Vwa  wa 0 PWL(0 0 0.995n 0 1.005n 1 1.495n 1 1.505n 0 1.995n 0 2.005n 1 3.695n 1 3.705n 0
+            3.995n 0 4.005n 1 4.495n 1 4.505n 0 4.995n 0 5.005n 1)
Vwb  wb 0 PWL(0 0 0.995n 0 1.005n 1 1.495n 1 1.505n 0 1.995n 0 2.005n 1 3.695n 1 3.705n 0
+            3.995n 0 4.005n 1 4.495n 1 4.505n 0)
Vwd  wd 0 PWL(0 1 3.25n 1 3.26n 0.2 3.29n 0.2 3.30n 1)
Bwc  wclk 0 V = v(wa) + (case == 4) * (v(wb) - v(wa)) + (case == 6) * (v(wa) * v(wd) - v(wa))

* ----------------------------------------------------------------------------
* Phases and slot enables
* ----------------------------------------------------------------------------
* Slots open 30 ps after a rise and shut 20 ps after the fall, or 60 ps
* after it in case 5.

.param shut={case == 5 ? 60p : 20p}
Vpe  pe 0 PULSE(0 1 0.495n 10p 10p 115p 250p)
Vpo  po 0 PULSE(0 1 0.620n 10p 10p 115p 250p)
Vse  se 0 PULSE(0 1 0.525n 10p 10p {85p+shut} 250p)
Vso  so 0 PULSE(0 1 0.650n 10p 10p {85p+shut} 250p)
Vge  ge 0 PWL(0 0 0.40n 0 0.41n 1 2.44n 1 2.45n 0 3.40n 0 3.41n 1 5.44n 1 5.45n 0)
Vgo  go 0 PWL(0 0 0.56n 0 0.57n 1 2.56n 1 2.57n 0 3.56n 0 3.57n 1 5.56n 1 5.57n 0)
Bce  clk_even 0 V = v(pe) * v(ge)
Bco  clk_odd  0 V = v(po) * v(go)
Bte  slot_e 0 V = v(se) * v(ge)
Bto  slot_o 0 V = v(so) * v(go)

.control
set noaskquit
tran 0.5p 6n 0 1p
let kg_tstop = 6n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend
let vh = 0.5
compose expect values 1 0 1 1 0 0 0 1  0 1 1 0 1 0 1 1  0 1 1 0 1 1 1 0  1 0 0 1 0 1 0 0
compose bstart values 0.2n 3.2n
compose bedge values 0.5n 3.5n
let tstop_req = 6n
let slot_even = v(slot_e)
let slot_odd = v(slot_o)
.include capture_check.sp
echo "capture_errors = $&capture_errors"
.endc

.end
