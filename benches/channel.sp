* ----------------------------------------------------------------------------
* channel.sp   Five-line coupled DRAM channel (bench model, not the IP)
* ----------------------------------------------------------------------------
* channel5 a_in dq_in b_in t_in c_in a_out dq_out b_out t_out c_out
*   Lines across the bus: AGG_A, DQ, AGG_B, DQS_T, DQS_C; ground is node 0.
*   _in is the DRAM end, _out the controller end.
*
* An RLGC line of 40 ohm and about 200 ps, cut into 20 segments. Each segment
* is one lossy ladder section (4 ps) followed by a lossless coupled block
* (6 ps) of T lines, so 120 ps of the bulk delay sits in T elements (rel=10).
*   ladder section  skin effect: Rdc plus R||L branches in series, R rising
*                   as sqrt(f) from 10 MHz to 100 GHz; dielectric: series R-C
*                   shunt branches, G rising with f from 100 MHz to 100 GHz;
*                   K = kL between the section inductors of adjacent lines,
*                   mutual capacitance kC * C between adjacent lines.
*   bulk block      the same coupled lossless line (L = L0 (I + kL A),
*                   C = C0 (I - kC A), A the adjacency of the five lines) as
*                   five modal T lines. L and C share the eigenvectors of A,
*                   so the modal transform is exact. Plain T lines would
*                   leave 60% of the line uncoupled: NEXT 11 dB and FEXT
*                   7 dB lower at 4 GHz, a quarter of the crosstalk on a
*                   released strobe (doc/notes/channel-design.md).
* 40 ohm is |Z0| at 4 GHz: each section's inductor gives up the internal
* inductance that its skin branches add at 4 GHz, and its capacitor the
* capacitance that its dielectric branches add there.
* kC is a share of each line's whole capacitance (to ground and neighbours),
* so every line has the same self capacitance; the edge lines have more to
* ground.
* Loss: rs = 28.3 ohm at 1 GHz (whole line) with tand = 0.02 gives
* 6.25 dB at 4 GHz for DQ in a 40 ohm system (benches/channel_loss.sp);
* rdc = 1.2 ohm sets the DC high level, 246 mV at vddq = 0.5 V.
* R and C stay fixed over corners: the channel is the bench's, not the IP's.
* Used by benches/channel_loss.sp, channel_pulse.sp and channel_prbs.sp.

* ----------------------------------------------------------------------------
* Skin effect of one piece of line: R(f) ~ rdc + rs1g*sqrt(f/1GHz).
* Branch k is R_k || L_k with corner f_k = R_k/(2 pi L_k), one a decade.
* R_k = w_k g rs1g sqrt(f_k/1GHz), g = ln(10)/2.2214 spreads a decade's worth
* of sqrt(f) over one branch (2.2214 = pi/sqrt(2), the integral of
* x^1.5/(1+x^2) over ln x);
* the end weights of 1.6 make up for the missing neighbours. Real and
* imaginary parts both follow rs1g*sqrt(f/1GHz) within -3%..+8% from 100 MHz
* to 20 GHz (doc/notes/channel-design.md).
* ----------------------------------------------------------------------------
.subckt ch_skin a b rdc=0.06 rs1g=1.4
.param g={rs1g*ln(10)/2.2214}
.param r1={1.6*g*sqrt(0.01)} r2={g*sqrt(0.1)} r3={g} r4={g*sqrt(10)} r5={1.6*g*sqrt(100)}
R0 a n1 {rdc}
R1 n1 n2 {r1}
L1 n1 n2 {r1/(6.28318530718*1e7)}
R2 n2 n3 {r2}
L2 n2 n3 {r2/(6.28318530718*1e8)}
R3 n3 n4 {r3}
L3 n3 n4 {r3/(6.28318530718*1e9)}
R4 n4 n5 {r4}
L4 n4 n5 {r4/(6.28318530718*1e10)}
R5 n5 b {r5}
L5 n5 b {r5/(6.28318530718*1e11)}
.ends

* ----------------------------------------------------------------------------
* Dielectric loss of one piece of line: G(f) ~ 2 pi f c tand.
* Branch k is R_k in series with C_k to ground, corner f_k = 1/(2 pi R_k C_k)
* one a decade; 1/R_k = w_k gd f_k with gd = 4 c tand ln(10), so that the
* branches add up to 2 pi f c tand (within -5%..+7%, 300 MHz to 20 GHz), and
* each C_k = w_k gd/(2 pi) is what the loss costs in extra permittivity below
* its corner.
* ----------------------------------------------------------------------------
.subckt ch_diel a c=0.1p tand=0.02
.param gd={4*c*tand*ln(10)}
R1 a n1 {1/(1.2*gd*1e8)}
C1 n1 0 {1.2*gd/6.28318530718}
R2 a n2 {1/(gd*1e9)}
C2 n2 0 {gd/6.28318530718}
R3 a n3 {1/(gd*1e10)}
C3 n3 0 {gd/6.28318530718}
R4 a n4 {1/(1.2*gd*1e11)}
C4 n4 0 {1.2*gd/6.28318530718}
.ends

* ----------------------------------------------------------------------------
* Modal transform of five lines. Q(i,k) = sqrt(1/3) sin(pi i k/6) are the
* eigenvectors of the adjacency A (eigenvalues 2 cos(pi k/6)); Q is
* symmetric and orthogonal, so line voltages are Q times the mode voltages
* and mode currents are Q times the line currents (power is kept).
* l1..l5 line side, m1..m5 mode side; a current entering l_i leaves at m_k.
* ----------------------------------------------------------------------------
.subckt ch_modal l1 l2 l3 l4 l5 m1 m2 m3 m4 m5
.param qa={1/sqrt(12)} qb=0.5 qc={1/sqrt(3)}
V1 l1 e1 0
V2 l2 e2 0
V3 l3 e3 0
V4 l4 e4 0
V5 l5 e5 0
BV1 e1 0 v={qa*v(m1)+qb*v(m2)+qc*v(m3)+qb*v(m4)+qa*v(m5)}
BV2 e2 0 v={qb*v(m1)+qb*v(m2)-qb*v(m4)-qb*v(m5)}
BV3 e3 0 v={qc*v(m1)-qc*v(m3)+qc*v(m5)}
BV4 e4 0 v={qb*v(m1)-qb*v(m2)+qb*v(m4)-qb*v(m5)}
BV5 e5 0 v={qa*v(m1)-qb*v(m2)+qc*v(m3)-qb*v(m4)+qa*v(m5)}
BI1 0 m1 i={qa*i(V1)+qb*i(V2)+qc*i(V3)+qb*i(V4)+qa*i(V5)}
BI2 0 m2 i={qb*i(V1)+qb*i(V2)-qb*i(V4)-qb*i(V5)}
BI3 0 m3 i={qc*i(V1)-qc*i(V3)+qc*i(V5)}
BI4 0 m4 i={qb*i(V1)-qb*i(V2)+qb*i(V4)-qb*i(V5)}
BI5 0 m5 i={qa*i(V1)-qb*i(V2)+qc*i(V3)-qb*i(V4)+qa*i(V5)}
.ends

* ----------------------------------------------------------------------------
* Lossless coupled block of delay td: mode k has L0 (1 + kl lam_k) and
* C0 (1 - kc lam_k), lam = sqrt(3), 1, 0, -1, -sqrt(3). Checked against a
* 100-section coupled LC ladder: equal within 0.01 dB (channel-design.md).
* ----------------------------------------------------------------------------
.subckt ch_bulk i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 td=6p z0=40 kl=0.1 kc=0.05
XI i1 i2 i3 i4 i5 a1 a2 a3 a4 a5 ch_modal
XO o1 o2 o3 o4 o5 b1 b2 b3 b4 b5 ch_modal
T1 a1 0 b1 0 z0={z0*sqrt((1+kl*sqrt(3))/(1-kc*sqrt(3)))} td={td*sqrt((1+kl*sqrt(3))*(1-kc*sqrt(3)))} rel=10
T2 a2 0 b2 0 z0={z0*sqrt((1+kl)/(1-kc))} td={td*sqrt((1+kl)*(1-kc))} rel=10
T3 a3 0 b3 0 z0={z0} td={td} rel=10
T4 a4 0 b4 0 z0={z0*sqrt((1-kl)/(1+kc))} td={td*sqrt((1-kl)*(1+kc))} rel=10
T5 a5 0 b5 0 z0={z0*sqrt((1-kl*sqrt(3))/(1+kc*sqrt(3)))} td={td*sqrt((1-kl*sqrt(3))*(1+kc*sqrt(3)))} rel=10
.ends

* ----------------------------------------------------------------------------
* One segment: coupled lossy ladder section of delay tdl, then a bulk block
* of delay tdt. lint and cdiel are the skin branches' inductance and the
* dielectric branches' capacitance at 4 GHz; ls must stay positive, which
* needs tdl above about 3 ps at this loss.
* ----------------------------------------------------------------------------
.subckt ch_sec i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 tdl=4p tdt=6p z0=40 rdc=0.06 rs1g=1.4 tand=0.02 kl=0.1 kc=0.05
.param w4={6.28318530718*4e9}
.param g={rs1g*ln(10)/2.2214}
.param lint={(1.6*g*sqrt(0.01)*400/(1+400**2) + g*sqrt(0.1)*40/(1+40**2) + g*4/(1+4**2) + g*sqrt(10)*0.4/(1+0.4**2) + 1.6*g*sqrt(100)*0.04/(1+0.04**2))/w4}
.param cl={tdl/z0}
.param gd={4*cl*tand*ln(10)}
.param cdiel={(1.2/(1+40**2) + 1/(1+4**2) + 1/(1+0.4**2) + 1.2/(1+0.04**2))*gd/6.28318530718}
.param ls={z0*tdl-lint} cm={kc*cl} cge={cl-cm-cdiel} cgm={cl-2*cm-cdiel}
XS1 i1 s1 ch_skin rdc={rdc} rs1g={rs1g}
XS2 i2 s2 ch_skin rdc={rdc} rs1g={rs1g}
XS3 i3 s3 ch_skin rdc={rdc} rs1g={rs1g}
XS4 i4 s4 ch_skin rdc={rdc} rs1g={rs1g}
XS5 i5 s5 ch_skin rdc={rdc} rs1g={rs1g}
L1 s1 m1 {ls}
L2 s2 m2 {ls}
L3 s3 m3 {ls}
L4 s4 m4 {ls}
L5 s5 m5 {ls}
K12 L1 L2 {kl}
K23 L2 L3 {kl}
K34 L3 L4 {kl}
K45 L4 L5 {kl}
C1 m1 0 {cge}
C2 m2 0 {cgm}
C3 m3 0 {cgm}
C4 m4 0 {cgm}
C5 m5 0 {cge}
CM12 m1 m2 {cm}
CM23 m2 m3 {cm}
CM34 m3 m4 {cm}
CM45 m4 m5 {cm}
XD1 m1 ch_diel c={cl} tand={tand}
XD2 m2 ch_diel c={cl} tand={tand}
XD3 m3 ch_diel c={cl} tand={tand}
XD4 m4 ch_diel c={cl} tand={tand}
XD5 m5 ch_diel c={cl} tand={tand}
XB m1 m2 m3 m4 m5 o1 o2 o3 o4 o5 ch_bulk td={tdt} z0={z0} kl={kl} kc={kc}
.ends

* ----------------------------------------------------------------------------
* The channel: 20 segments of 4 ps ladder and 6 ps bulk. 20 rather than 10
* keeps the lumped sections' own cut-off off the plot: the loss follows the
* uniform RLGC line within 0.2 dB to 12 GHz and 0.4 dB to 16 GHz (10
* segments: about 3 dB off at 16 GHz).
* ----------------------------------------------------------------------------
.subckt channel5 a_in dq_in b_in t_in c_in a_out dq_out b_out t_out c_out
.param z0=40 kl=0.10 kc=0.05 rdc=1.2 rs=28.3 tand=0.02 n=20 tdl=4p tdt=6p
.param rdcs={rdc/n} rss={rs/n}
X1 a_in dq_in b_in t_in c_in a1 d1 b1 t1 c1 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X2 a1 d1 b1 t1 c1 a2 d2 b2 t2 c2 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X3 a2 d2 b2 t2 c2 a3 d3 b3 t3 c3 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X4 a3 d3 b3 t3 c3 a4 d4 b4 t4 c4 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X5 a4 d4 b4 t4 c4 a5 d5 b5 t5 c5 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X6 a5 d5 b5 t5 c5 a6 d6 b6 t6 c6 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X7 a6 d6 b6 t6 c6 a7 d7 b7 t7 c7 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X8 a7 d7 b7 t7 c7 a8 d8 b8 t8 c8 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X9 a8 d8 b8 t8 c8 a9 d9 b9 t9 c9 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X10 a9 d9 b9 t9 c9 a10 d10 b10 t10 c10 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X11 a10 d10 b10 t10 c10 a11 d11 b11 t11 c11 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X12 a11 d11 b11 t11 c11 a12 d12 b12 t12 c12 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X13 a12 d12 b12 t12 c12 a13 d13 b13 t13 c13 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X14 a13 d13 b13 t13 c13 a14 d14 b14 t14 c14 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X15 a14 d14 b14 t14 c14 a15 d15 b15 t15 c15 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X16 a15 d15 b15 t15 c15 a16 d16 b16 t16 c16 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X17 a16 d16 b16 t16 c16 a17 d17 b17 t17 c17 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X18 a17 d17 b17 t17 c17 a18 d18 b18 t18 c18 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X19 a18 d18 b18 t18 c18 a19 d19 b19 t19 c19 ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
X20 a19 d19 b19 t19 c19 a_out dq_out b_out t_out c_out ch_sec tdl={tdl} tdt={tdt} z0={z0} rdc={rdcs} rs1g={rss} tand={tand} kl={kl} kc={kc}
.ends
