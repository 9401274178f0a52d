* ----------------------------------------------------------------------------
* strobe_delay.sp   Fold-back strobe delay line, one leg a phase
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Input a sits next to the output in every stacked gate. The turn gates take
* the strobe on a, but a return gate takes it on b (back) in every cell that
* the strobe crosses before its turn.

.subckt strobe_delay_inv a y vdd vss wn=1 wp=1
Np  y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn  y a vss vss nmos_slvt l=20n nfin={wn}
Cy  y vss {0.15f*cscale*wire_scale}
.ends strobe_delay_inv

.subckt strobe_delay_nand2 a b y vdd vss wn=1 wp=1
Npa y a vdd vdd pmos_slvt l=20n nfin={wp}
Npb y b vdd vdd pmos_slvt l=20n nfin={wp}
Nna y a m   vss nmos_slvt l=20n nfin={wn}
Nnb m b vss vss nmos_slvt l=20n nfin={wn}
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nand2

.subckt strobe_delay_nor2 a b y vdd vss wn=1 wp=1
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}
Npa y a m   vdd pmos_slvt l=20n nfin={wp}
Nna y a vss vss nmos_slvt l=20n nfin={wn}
Nnb y b vss vss nmos_slvt l=20n nfin={wn}
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nor2

.subckt strobe_delay_nand3 a b c y vdd vss wn=1 wp=1
Npa y  a vdd vdd pmos_slvt l=20n nfin={wp}
Npb y  b vdd vdd pmos_slvt l=20n nfin={wp}
Npc y  c vdd vdd pmos_slvt l=20n nfin={wp}
Nna y  a m1  vss nmos_slvt l=20n nfin={wn}
Nnb m1 b m2  vss nmos_slvt l=20n nfin={wn}
Nnc m2 c vss vss nmos_slvt l=20n nfin={wn}
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nand3

.subckt strobe_delay_nor3 a b c y vdd vss wn=1 wp=1
Npc m2 c vdd vdd pmos_slvt l=20n nfin={wp}
Npb m1 b m2  vdd pmos_slvt l=20n nfin={wp}
Npa y  a m1  vdd pmos_slvt l=20n nfin={wp}
Nna y  a vss vss nmos_slvt l=20n nfin={wn}
Nnb y  b vss vss nmos_slvt l=20n nfin={wn}
Nnc y  c vss vss nmos_slvt l=20n nfin={wn}
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nor3

* ----------------------------------------------------------------------------
* Fold-back cells
* ----------------------------------------------------------------------------
* The strobe runs forward through one inverter a cell, turns in the cell
* whose enable is set, and comes back through one return gate a cell. Even
* cells are NAND cells and odd cells NOR cells, so an idle turn gate and an
* idle return chain both rest at the level that lets the next return gate
* pass the strobe.

.subckt strobe_delay_even x a b back x_next ret vdd vss
+ tn=1 tp=1 rn=3 rp=2 fw=1 cx=0
Xfwd  x x_next vdd vss strobe_delay_inv wn={fw} wp={fw}
Cx    x_next vss {cx*cscale}
Xturn x a b turn vdd vss strobe_delay_nand3 wn={tn} wp={tp}
Xret  turn back ret vdd vss strobe_delay_nand2 wn={rn} wp={rp}
.ends strobe_delay_even

.subckt strobe_delay_odd x a_b b_b back x_next ret vdd vss
+ tn=1 tp=1 rn=2 rp=2 fw=1 cx=0
Xfwd  x x_next vdd vss strobe_delay_inv wn={fw} wp={fw}
Cx    x_next vss {cx*cscale}
Xturn x a_b b_b turn vdd vss strobe_delay_nor3 wn={tn} wp={tp}
Xret  turn back ret vdd vss strobe_delay_nor2 wn={rn} wp={rp}
.ends strobe_delay_odd

.subckt strobe_delay_turn_even x a b x_next turn vdd vss
+ tn=1 tp=1 fw=1 cx=0
Xfwd  x x_next vdd vss strobe_delay_inv wn={fw} wp={fw}
Cx    x_next vss {cx*cscale}
Xturn x a b turn vdd vss strobe_delay_nand3 wn={tn} wp={tp}
.ends strobe_delay_turn_even

* ----------------------------------------------------------------------------
* One leg
* ----------------------------------------------------------------------------
* Code bits 3 to 6 pick the turn cell (16 coarse taps) and bits 0 to 2 switch
* binary-weighted load onto the exit node (8 fine steps a tap).

* One strobe edge crosses every return gate through its series stack and the
* other through its single device, so an imbalance adds up along the chain.
* The return gate sizes hold rise and fall delay equal at the long codes,
* which keeps the duty cycle of the 4 GHz strobe.

* A cell's forward node load sets the tap into the next cell. The tap into
* an even cell is the shorter one on equal loads, and at fast it fell below
* seven fine steps, so the odd cells carry more load than the even ones.

* leg sizes
*   wsw            4 fins      unit switch, small resistance against the unit load
*   wpsw           1 fin       PMOS half of a unit switch, lifts the unit to the rail
*   wdrv           1 fin       NMOS gate driver a unit, holds the gate against the exit node
*   wcap           2 fins      MOS share of a unit load
*   cu             0.39 fF     explicit share of a unit, sets the fine step
*   cxe, cxo       0.30, 0.40  forward node load of even and odd cells (fF), eight fine steps a tap
*   cx0            0.14 fF     cell 0 forward node, sets the first tap with the exit gate
*   cx1            0.25 fF     cell 1 forward node, under its larger turn gates
*   fn, fp         3, 2        input inverter into cell 0 and its 2/6-fin turn gate
*   ct             1 fin       coarse turn gates, light load on the forward chain
*   cr             1 fin       return gate unit, NAND 3n/2p and NOR 2n/2p
*   t0n, t0p       2, 6        cell 0 turn gate, on the code 0 path, drives the 6-fin r0p
*   r0n            6 fins      exit gate pull-down, the measured rising edge
*   r0p, r0pb      6, 8        exit gate pull-ups, settle r0 and the fine load inside a half period
*   t1n .. r1p     2, 2, 2, 4  cell 1, sized with cell 0 for an even first tap
*   fw0, fw1       1, 1        forward inverters of cells 0 and 1
*   dn, dp         16, 24      output driver into the lane's phase load

.subckt strobe_delay_leg in c0 c1 c2 c3 c4 c5 c6 out vdd vss
+ wsw=4 wpsw=1 wdrv=1 wcap=2 cu=0.39f cxe=0.30f cxo=0.40f cx0=0.14f cx1=0.25f fn=3 fp=2 ct=1 cr=1
+ t0n=2 t0p=6 r0n=6 r0p=6 r0pb=8 t1n=2 t1p=2 r1n=2 r1p=4 fw0=1 fw1=1 dn=16 dp=24

* code complements
Xcb0  c0 cb0 vdd vss strobe_delay_inv
Xcb1  c1 cb1 vdd vss strobe_delay_inv
Xcb2  c2 cb2 vdd vss strobe_delay_inv
Xcb3  c3 cb3 vdd vss strobe_delay_inv
Xcb4  c4 cb4 vdd vss strobe_delay_inv
Xcb5  c5 cb5 vdd vss strobe_delay_inv
Xcb6  c6 cb6 vdd vss strobe_delay_inv

* turn predecode
* Even cells take the high-true selects and odd cells the low-true ones.
Xa0   c6  c5  a0 vdd vss strobe_delay_nor2
Xa1   c6  cb5 a1 vdd vss strobe_delay_nor2
Xa2   cb6 c5  a2 vdd vss strobe_delay_nor2
Xa3   cb6 cb5 a3 vdd vss strobe_delay_nor2
Xab0  cb6 cb5 ab0 vdd vss strobe_delay_nand2
Xab1  cb6 c5  ab1 vdd vss strobe_delay_nand2
Xab2  c6  cb5 ab2 vdd vss strobe_delay_nand2
Xab3  c6  c5  ab3 vdd vss strobe_delay_nand2
Xb0   c4  c3  b0 vdd vss strobe_delay_nor2
Xb2   cb4 c3  b2 vdd vss strobe_delay_nor2
Xbb1  cb4 c3  bb1 vdd vss strobe_delay_nand2
Xbb3  c4  c3  bb3 vdd vss strobe_delay_nand2

* input
Xin   in x0 vdd vss strobe_delay_inv wn={fn} wp={fp}

* coarse taps
X0    x0  a0  b0  x1  t0  vdd vss strobe_delay_turn_even tn={t0n} tp={t0p} fw={fw0} cx={cx0}
X1    x1  ab0 bb1 r2  x2  r1  vdd vss strobe_delay_odd tn={t1n} tp={t1p} rn={r1n} rp={r1p} fw={fw1} cx={cx1}
X2    x2  a0  b2  r3  x3  r2  vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X3    x3  ab0 bb3 r4  x4  r3  vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X4    x4  a1  b0  r5  x5  r4  vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X5    x5  ab1 bb1 r6  x6  r5  vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X6    x6  a1  b2  r7  x7  r6  vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X7    x7  ab1 bb3 r8  x8  r7  vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X8    x8  a2  b0  r9  x9  r8  vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X9    x9  ab2 bb1 r10 x10 r9  vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X10   x10 a2  b2  r11 x11 r10 vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X11   x11 ab2 bb3 r12 x12 r11 vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X12   x12 a3  b0  r13 x13 r12 vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X13   x13 ab3 bb1 r14 x14 r13 vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}
X14   x14 a3  b2  r15 x15 r14 vdd vss strobe_delay_even tn={ct} tp={ct} rn={3*cr} rp={2*cr} cx={cxe}
X15   x15 ab3 bb3 vss x16 r15 vdd vss strobe_delay_odd tn={ct} tp={ct} rn={2*cr} rp={2*cr} cx={cxo}

* exit gate
* Exit NAND of the cell 0 turn and the return chain. t0 sits next to the
* output because code 0 switches through it. The pull-ups are wider than
* the stack needs for balance, because r0 must reach the rail with all seven
* units on inside the short high phase of a burst. A fall that starts below
* the rail comes early, and the burst's edges then run ahead of the first
* edge after a gap.
Np0a  r0  t0  vdd vdd pmos_slvt l=20n nfin={r0p}
Np0b  r0  r1  vdd vdd pmos_slvt l=20n nfin={r0pb}
Nn0a  r0  t0  m0  vss nmos_slvt l=20n nfin={r0n}
Nn0b  m0  r1  vss vss nmos_slvt l=20n nfin={r0n}
Cm0   m0  vss {0.15f*cscale*wire_scale}
Cr0   r0  vss {0.15f*cscale*wire_scale}

* fine step
* Each unit switch is a transmission gate. An NMOS switch alone leaves its
* unit a threshold below r0 during a burst and lets it creep to the rail over
* an idle gap, so the first edge after the gap met more charge than the
* table's edges did and every fine step grew with the idle time.
* The NMOS gates take the code through a local inverter. A switch gate on
* the code pin follows r0 through its gate capacitance by an amount that
* the code's driver sets, and the fine step moved with it (0.13 ps less for
* seven units from 1 kohm than from 100 ohm at fast, 1 ps less from
* 10 kohm).
Xcs0  cb0 cs0 vdd vss strobe_delay_inv wn={wdrv}   wp={wdrv}     $ one unit
Xcs1  cb1 cs1 vdd vss strobe_delay_inv wn={2*wdrv} wp={2*wdrv}   $ two units
Xcs2  cb2 cs2 vdd vss strobe_delay_inv wn={4*wdrv} wp={4*wdrv}   $ four units
Nsw0  r0  cs0 s0  vss nmos_slvt l=20n nfin={wsw}     $ one unit
Nsw1  r0  cs1 s1  vss nmos_slvt l=20n nfin={2*wsw}   $ two units
Nsw2  r0  cs2 s2  vss nmos_slvt l=20n nfin={4*wsw}   $ four units
Npsw0 r0  cb0 s0  vdd pmos_slvt l=20n nfin={wpsw}    $ one unit
Npsw1 r0  cb1 s1  vdd pmos_slvt l=20n nfin={2*wpsw}  $ two units
Npsw2 r0  cb2 s2  vdd pmos_slvt l=20n nfin={4*wpsw}  $ four units
Ncap0 vss s0 vss vss nmos_slvt l=20n nfin={wcap}    $ one unit
Ncap1 vss s1 vss vss nmos_slvt l=20n nfin={2*wcap}  $ two units
Ncap2 vss s2 vss vss nmos_slvt l=20n nfin={4*wcap}  $ four units
Cs0   s0 vss {0.15f*cscale*wire_scale+cu*cscale}
Cs1   s1 vss {0.15f*cscale*wire_scale+2*cu*cscale}
Cs2   s2 vss {0.15f*cscale*wire_scale+4*cu*cscale}

* output driver
Xdrv  r0 out vdd vss strobe_delay_inv wn={dn} wp={dp}

.ends strobe_delay_leg

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

.subckt strobe_delay in in_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6
+ clk_even clk_odd vdd vss
Xeven in   e0 e1 e2 e3 e4 e5 e6 clk_even vdd vss strobe_delay_leg
Xodd  in_b o0 o1 o2 o3 o4 o5 o6 clk_odd  vdd vss strobe_delay_leg
.ends strobe_delay
