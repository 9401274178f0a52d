* ----------------------------------------------------------------------------
* channel.sp   Five-line coupled DRAM channel (bench model, not the IP)
* ----------------------------------------------------------------------------
* Bench model, not the IP, so its R and C stay fixed over corners. Each of
* the 20 segments is a lossy coupled ladder section (4 ps) and a lossless
* coupled block (6 ps), so the coupling covers the whole line. The
* derivations are in doc/notes/channel-design.md.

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
* Lossless coupled section of delay td
* ----------------------------------------------------------------------------
* The bulk delay is held in lumped coupled LC sections, not T lines. Modal
* T lines behind B-source transforms stopped the lane with a time step that
* was too small, and 100 short uncoupled T lines ran 14 times slower. Sections
* of 2 ps cut off near 160 GHz.
.subckt ch_lc i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 td=2p z0=40 kl=0.1 kc=0.05
.param l={z0*td} c={td/z0} cm={kc*c}
L1 i1 o1 {l}
L2 i2 o2 {l}
L3 i3 o3 {l}
L4 i4 o4 {l}
L5 i5 o5 {l}
K12 L1 L2 {kl}
K23 L2 L3 {kl}
K34 L3 L4 {kl}
K45 L4 L5 {kl}
C1 o1 0 {c-cm}
C2 o2 0 {c-2*cm}
C3 o3 0 {c-2*cm}
C4 o4 0 {c-2*cm}
C5 o5 0 {c-cm}
CM12 o1 o2 {cm}
CM23 o2 o3 {cm}
CM34 o3 o4 {cm}
CM45 o4 o5 {cm}
.ends

.subckt ch_bulk i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 td=6p z0=40 kl=0.1 kc=0.05
XA i1 i2 i3 i4 i5 a1 a2 a3 a4 a5 ch_lc td={td/3} z0={z0} kl={kl} kc={kc}
XB a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 ch_lc td={td/3} z0={z0} kl={kl} kc={kc}
XC b1 b2 b3 b4 b5 o1 o2 o3 o4 o5 ch_lc td={td/3} z0={z0} kl={kl} kc={kc}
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
