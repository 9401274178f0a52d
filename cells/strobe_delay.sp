* ----------------------------------------------------------------------------
* strobe_delay.sp   Per-phase strobe delay line with interpolators
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Code logic is static and settles between strobe bursts, so every gate but
* the signal-path inverters and tri-states uses 1 fin devices.
.subckt strobe_delay_inv a y vdd vss nf=1
Np  y a vdd vdd pmos_slvt l=20n nfin={nf}
Nn  y a vss vss nmos_slvt l=20n nfin={nf}
.ends strobe_delay_inv

.subckt strobe_delay_nand2 a b y vdd vss
Npa y a vdd vdd pmos_slvt l=20n nfin=1
Npb y b vdd vdd pmos_slvt l=20n nfin=1
Nna y a s1  vss nmos_slvt l=20n nfin=1
Nnb s1 b vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nand2

.subckt strobe_delay_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_slvt l=20n nfin=1
Npb y b vdd vdd pmos_slvt l=20n nfin=1
Npc y c vdd vdd pmos_slvt l=20n nfin=1
Nna y  a s1  vss nmos_slvt l=20n nfin=1
Nnb s1 b s2  vss nmos_slvt l=20n nfin=1
Nnc s2 c vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
Cs2 s2 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nand3

.subckt strobe_delay_nor2 a b y vdd vss
Npa s1 a vdd vdd pmos_slvt l=20n nfin=1
Npb y  b s1  vdd pmos_slvt l=20n nfin=1
Nna y  a vss vss nmos_slvt l=20n nfin=1
Nnb y  b vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nor2

.subckt strobe_delay_nor3 a b c y vdd vss
Npa s1 a vdd vdd pmos_slvt l=20n nfin=1
Npb s2 b s1  vdd pmos_slvt l=20n nfin=1
Npc y  c s2  vdd pmos_slvt l=20n nfin=1
Nna y  a vss vss nmos_slvt l=20n nfin=1
Nnb y  b vss vss nmos_slvt l=20n nfin=1
Nnc y  c vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
Cs2 s2 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_nor3

* y = !(a&b | c)
.subckt strobe_delay_aoi21 a b c y vdd vss
Npa s1 a vdd vdd pmos_slvt l=20n nfin=1
Npb s1 b vdd vdd pmos_slvt l=20n nfin=1
Npc y  c s1  vdd pmos_slvt l=20n nfin=1
Nna y  a s2  vss nmos_slvt l=20n nfin=1
Nnb s2 b vss vss nmos_slvt l=20n nfin=1
Nnc y  c vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
Cs2 s2 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_aoi21

* y = !((a|b) & c)
.subckt strobe_delay_oai21 a b c y vdd vss
Npa s1 a vdd vdd pmos_slvt l=20n nfin=1
Npb y  b s1  vdd pmos_slvt l=20n nfin=1
Npc y  c vdd vdd pmos_slvt l=20n nfin=1
Nna s2 a vss vss nmos_slvt l=20n nfin=1
Nnb s2 b vss vss nmos_slvt l=20n nfin=1
Nnc y  c s2  vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
Cs2 s2 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_oai21

* y = !(a&b | c&d)
.subckt strobe_delay_aoi22 a b c d y vdd vss
Npa s1 a vdd vdd pmos_slvt l=20n nfin=1
Npb s1 b vdd vdd pmos_slvt l=20n nfin=1
Npc y  c s1  vdd pmos_slvt l=20n nfin=1
Npd y  d s1  vdd pmos_slvt l=20n nfin=1
Nna y  a s2  vss nmos_slvt l=20n nfin=1
Nnb s2 b vss vss nmos_slvt l=20n nfin=1
Nnc y  c s3  vss nmos_slvt l=20n nfin=1
Nnd s3 d vss vss nmos_slvt l=20n nfin=1
Cs1 s1 vss {0.15f*cscale*wire_scale}
Cs2 s2 vss {0.15f*cscale*wire_scale}
Cs3 s3 vss {0.15f*cscale*wire_scale}
.ends strobe_delay_aoi22

* Enable devices sit next to the output so a disabled driver shows the bus
* only their drain capacitance. Width set by the caller.
.subckt strobe_delay_tinv a en enb y vdd vss nf=1
Npa sp a   vdd vdd pmos_slvt l=20n nfin={nf}
Npe y  enb sp  vdd pmos_slvt l=20n nfin={nf}
Nne y  en  sn  vss nmos_slvt l=20n nfin={nf}
Nna sn a   vss vss nmos_slvt l=20n nfin={nf}
Csp sp vss {0.15f*cscale*wire_scale}
Csn sn vss {0.15f*cscale*wire_scale}
.ends strobe_delay_tinv


* ----------------------------------------------------------------------------
* One leg
* ----------------------------------------------------------------------------
* Sizes
*   nchain   1 fin    chain inverters, one tap is an inverter pair
*   cmid     0.45 fF  sets the tap to 10.4 ps fast, 14.8 ps tt, 21.4 ps slow
*   nsel     1 fin    tap select, its slow bus edge keeps the steps even
*   nslice   1 fin    interpolator slice, eight per bus
*   ndrv1    4 fins   first driver stage, fan-out 4 into the last stage
*   ndrv2    16 fins  16 clock pins and the spine, about 20 fF
*
* A code is tap*8 + step. Taps 0, 2 .. 16 reach bus a and taps 1, 3 .. 15
* bus b, so code t*8 + s always mixes tap t and tap t+1 with weight s/8 on
* tap t+1. On odd taps the step bits are inverted and slice 7 moves to bus b,
* which keeps the step count rising across every tap boundary.
.subckt strobe_delay_leg in c0 c1 c2 c3 c4 c5 c6 out vdd vss
+ nchain=1 cmid=0.45f nsel=1 nslice=1 ndrv1=4 ndrv2=16
* code complements
Xcb0       c0 cn0 vdd vss strobe_delay_inv
Ccn0        cn0      vss {0.15f*cscale*wire_scale}
Xcb1       c1 cn1 vdd vss strobe_delay_inv
Ccn1        cn1      vss {0.15f*cscale*wire_scale}
Xcb2       c2 cn2 vdd vss strobe_delay_inv
Ccn2        cn2      vss {0.15f*cscale*wire_scale}
Xcb3       c3 cn3 vdd vss strobe_delay_inv
Ccn3        cn3      vss {0.15f*cscale*wire_scale}
Xcb4       c4 cn4 vdd vss strobe_delay_inv
Ccn4        cn4      vss {0.15f*cscale*wire_scale}
Xcb5       c5 cn5 vdd vss strobe_delay_inv
Ccn5        cn5      vss {0.15f*cscale*wire_scale}
Xcb6       c6 cn6 vdd vss strobe_delay_inv
Ccn6        cn6      vss {0.15f*cscale*wire_scale}

* tap chain
* Tap 16 drives a dummy inverter so that it sees the same load as taps 0 to 15.
Xch0       in mid1 vdd vss strobe_delay_inv nf={nchain}
Cmid1       mid1     vss {0.15f*cscale*wire_scale}
Cm1         mid1     vss {cmid*cscale}
Xch1       mid1 tap1 vdd vss strobe_delay_inv nf={nchain}
Ctap1       tap1     vss {0.15f*cscale*wire_scale}
Xch2       tap1 mid2 vdd vss strobe_delay_inv nf={nchain}
Cmid2       mid2     vss {0.15f*cscale*wire_scale}
Cm2         mid2     vss {cmid*cscale}
Xch3       mid2 tap2 vdd vss strobe_delay_inv nf={nchain}
Ctap2       tap2     vss {0.15f*cscale*wire_scale}
Xch4       tap2 mid3 vdd vss strobe_delay_inv nf={nchain}
Cmid3       mid3     vss {0.15f*cscale*wire_scale}
Cm3         mid3     vss {cmid*cscale}
Xch5       mid3 tap3 vdd vss strobe_delay_inv nf={nchain}
Ctap3       tap3     vss {0.15f*cscale*wire_scale}
Xch6       tap3 mid4 vdd vss strobe_delay_inv nf={nchain}
Cmid4       mid4     vss {0.15f*cscale*wire_scale}
Cm4         mid4     vss {cmid*cscale}
Xch7       mid4 tap4 vdd vss strobe_delay_inv nf={nchain}
Ctap4       tap4     vss {0.15f*cscale*wire_scale}
Xch8       tap4 mid5 vdd vss strobe_delay_inv nf={nchain}
Cmid5       mid5     vss {0.15f*cscale*wire_scale}
Cm5         mid5     vss {cmid*cscale}
Xch9       mid5 tap5 vdd vss strobe_delay_inv nf={nchain}
Ctap5       tap5     vss {0.15f*cscale*wire_scale}
Xch10      tap5 mid6 vdd vss strobe_delay_inv nf={nchain}
Cmid6       mid6     vss {0.15f*cscale*wire_scale}
Cm6         mid6     vss {cmid*cscale}
Xch11      mid6 tap6 vdd vss strobe_delay_inv nf={nchain}
Ctap6       tap6     vss {0.15f*cscale*wire_scale}
Xch12      tap6 mid7 vdd vss strobe_delay_inv nf={nchain}
Cmid7       mid7     vss {0.15f*cscale*wire_scale}
Cm7         mid7     vss {cmid*cscale}
Xch13      mid7 tap7 vdd vss strobe_delay_inv nf={nchain}
Ctap7       tap7     vss {0.15f*cscale*wire_scale}
Xch14      tap7 mid8 vdd vss strobe_delay_inv nf={nchain}
Cmid8       mid8     vss {0.15f*cscale*wire_scale}
Cm8         mid8     vss {cmid*cscale}
Xch15      mid8 tap8 vdd vss strobe_delay_inv nf={nchain}
Ctap8       tap8     vss {0.15f*cscale*wire_scale}
Xch16      tap8 mid9 vdd vss strobe_delay_inv nf={nchain}
Cmid9       mid9     vss {0.15f*cscale*wire_scale}
Cm9         mid9     vss {cmid*cscale}
Xch17      mid9 tap9 vdd vss strobe_delay_inv nf={nchain}
Ctap9       tap9     vss {0.15f*cscale*wire_scale}
Xch18      tap9 mid10 vdd vss strobe_delay_inv nf={nchain}
Cmid10      mid10    vss {0.15f*cscale*wire_scale}
Cm10        mid10    vss {cmid*cscale}
Xch19      mid10 tap10 vdd vss strobe_delay_inv nf={nchain}
Ctap10      tap10    vss {0.15f*cscale*wire_scale}
Xch20      tap10 mid11 vdd vss strobe_delay_inv nf={nchain}
Cmid11      mid11    vss {0.15f*cscale*wire_scale}
Cm11        mid11    vss {cmid*cscale}
Xch21      mid11 tap11 vdd vss strobe_delay_inv nf={nchain}
Ctap11      tap11    vss {0.15f*cscale*wire_scale}
Xch22      tap11 mid12 vdd vss strobe_delay_inv nf={nchain}
Cmid12      mid12    vss {0.15f*cscale*wire_scale}
Cm12        mid12    vss {cmid*cscale}
Xch23      mid12 tap12 vdd vss strobe_delay_inv nf={nchain}
Ctap12      tap12    vss {0.15f*cscale*wire_scale}
Xch24      tap12 mid13 vdd vss strobe_delay_inv nf={nchain}
Cmid13      mid13    vss {0.15f*cscale*wire_scale}
Cm13        mid13    vss {cmid*cscale}
Xch25      mid13 tap13 vdd vss strobe_delay_inv nf={nchain}
Ctap13      tap13    vss {0.15f*cscale*wire_scale}
Xch26      tap13 mid14 vdd vss strobe_delay_inv nf={nchain}
Cmid14      mid14    vss {0.15f*cscale*wire_scale}
Cm14        mid14    vss {cmid*cscale}
Xch27      mid14 tap14 vdd vss strobe_delay_inv nf={nchain}
Ctap14      tap14    vss {0.15f*cscale*wire_scale}
Xch28      tap14 mid15 vdd vss strobe_delay_inv nf={nchain}
Cmid15      mid15    vss {0.15f*cscale*wire_scale}
Cm15        mid15    vss {cmid*cscale}
Xch29      mid15 tap15 vdd vss strobe_delay_inv nf={nchain}
Ctap15      tap15    vss {0.15f*cscale*wire_scale}
Xch30      tap15 mid16 vdd vss strobe_delay_inv nf={nchain}
Cmid16      mid16    vss {0.15f*cscale*wire_scale}
Cm16        mid16    vss {cmid*cscale}
Xch31      mid16 tap16 vdd vss strobe_delay_inv nf={nchain}
Ctap16      tap16    vss {0.15f*cscale*wire_scale}
Xchend     tap16 tail vdd vss strobe_delay_inv nf={nchain}
Ctail       tail     vss {0.15f*cscale*wire_scale}

* tap decode
Xdn0       cn4 cn5 cn6 db0 vdd vss strobe_delay_nand3
Cdb0        db0      vss {0.15f*cscale*wire_scale}
Xdi0       db0 d0 vdd vss strobe_delay_inv
Cd0         d0       vss {0.15f*cscale*wire_scale}
Xdn1       c4 cn5 cn6 db1 vdd vss strobe_delay_nand3
Cdb1        db1      vss {0.15f*cscale*wire_scale}
Xdi1       db1 d1 vdd vss strobe_delay_inv
Cd1         d1       vss {0.15f*cscale*wire_scale}
Xdn2       cn4 c5 cn6 db2 vdd vss strobe_delay_nand3
Cdb2        db2      vss {0.15f*cscale*wire_scale}
Xdi2       db2 d2 vdd vss strobe_delay_inv
Cd2         d2       vss {0.15f*cscale*wire_scale}
Xdn3       c4 c5 cn6 db3 vdd vss strobe_delay_nand3
Cdb3        db3      vss {0.15f*cscale*wire_scale}
Xdi3       db3 d3 vdd vss strobe_delay_inv
Cd3         d3       vss {0.15f*cscale*wire_scale}
Xdn4       cn4 cn5 c6 db4 vdd vss strobe_delay_nand3
Cdb4        db4      vss {0.15f*cscale*wire_scale}
Xdi4       db4 d4 vdd vss strobe_delay_inv
Cd4         d4       vss {0.15f*cscale*wire_scale}
Xdn5       c4 cn5 c6 db5 vdd vss strobe_delay_nand3
Cdb5        db5      vss {0.15f*cscale*wire_scale}
Xdi5       db5 d5 vdd vss strobe_delay_inv
Cd5         d5       vss {0.15f*cscale*wire_scale}
Xdn6       cn4 c5 c6 db6 vdd vss strobe_delay_nand3
Cdb6        db6      vss {0.15f*cscale*wire_scale}
Xdi6       db6 d6 vdd vss strobe_delay_inv
Cd6         d6       vss {0.15f*cscale*wire_scale}
Xdn7       c4 c5 c6 db7 vdd vss strobe_delay_nand3
Cdb7        db7      vss {0.15f*cscale*wire_scale}
Xdi7       db7 d7 vdd vss strobe_delay_inv
Cd7         d7       vss {0.15f*cscale*wire_scale}

* even bus select
Xen0       d0 cn3 eb0 vdd vss strobe_delay_nand2
Ceb0        eb0      vss {0.15f*cscale*wire_scale}
Xei0       eb0 es0 vdd vss strobe_delay_inv
Ces0        es0      vss {0.15f*cscale*wire_scale}
Xen1       d1 cn3 d0 c3 eb1 vdd vss strobe_delay_aoi22
Ceb1        eb1      vss {0.15f*cscale*wire_scale}
Xei1       eb1 es1 vdd vss strobe_delay_inv
Ces1        es1      vss {0.15f*cscale*wire_scale}
Xen2       d2 cn3 d1 c3 eb2 vdd vss strobe_delay_aoi22
Ceb2        eb2      vss {0.15f*cscale*wire_scale}
Xei2       eb2 es2 vdd vss strobe_delay_inv
Ces2        es2      vss {0.15f*cscale*wire_scale}
Xen3       d3 cn3 d2 c3 eb3 vdd vss strobe_delay_aoi22
Ceb3        eb3      vss {0.15f*cscale*wire_scale}
Xei3       eb3 es3 vdd vss strobe_delay_inv
Ces3        es3      vss {0.15f*cscale*wire_scale}
Xen4       d4 cn3 d3 c3 eb4 vdd vss strobe_delay_aoi22
Ceb4        eb4      vss {0.15f*cscale*wire_scale}
Xei4       eb4 es4 vdd vss strobe_delay_inv
Ces4        es4      vss {0.15f*cscale*wire_scale}
Xen5       d5 cn3 d4 c3 eb5 vdd vss strobe_delay_aoi22
Ceb5        eb5      vss {0.15f*cscale*wire_scale}
Xei5       eb5 es5 vdd vss strobe_delay_inv
Ces5        es5      vss {0.15f*cscale*wire_scale}
Xen6       d6 cn3 d5 c3 eb6 vdd vss strobe_delay_aoi22
Ceb6        eb6      vss {0.15f*cscale*wire_scale}
Xei6       eb6 es6 vdd vss strobe_delay_inv
Ces6        es6      vss {0.15f*cscale*wire_scale}
Xen7       d7 cn3 d6 c3 eb7 vdd vss strobe_delay_aoi22
Ceb7        eb7      vss {0.15f*cscale*wire_scale}
Xei7       eb7 es7 vdd vss strobe_delay_inv
Ces7        es7      vss {0.15f*cscale*wire_scale}
Xen8       d7 c3 eb8 vdd vss strobe_delay_nand2
Ceb8        eb8      vss {0.15f*cscale*wire_scale}
Xei8       eb8 es8 vdd vss strobe_delay_inv
Ces8        es8      vss {0.15f*cscale*wire_scale}

* even and odd tap buses
* The disabled dummy on bus b matches the nine drivers of bus a.
Xte0       in es0 eb0 busa vdd vss strobe_delay_tinv nf={nsel}
Xte1       tap2 es1 eb1 busa vdd vss strobe_delay_tinv nf={nsel}
Xte2       tap4 es2 eb2 busa vdd vss strobe_delay_tinv nf={nsel}
Xte3       tap6 es3 eb3 busa vdd vss strobe_delay_tinv nf={nsel}
Xte4       tap8 es4 eb4 busa vdd vss strobe_delay_tinv nf={nsel}
Xte5       tap10 es5 eb5 busa vdd vss strobe_delay_tinv nf={nsel}
Xte6       tap12 es6 eb6 busa vdd vss strobe_delay_tinv nf={nsel}
Xte7       tap14 es7 eb7 busa vdd vss strobe_delay_tinv nf={nsel}
Xte8       tap16 es8 eb8 busa vdd vss strobe_delay_tinv nf={nsel}
Xto0       tap1 d0 db0 busb vdd vss strobe_delay_tinv nf={nsel}
Xto1       tap3 d1 db1 busb vdd vss strobe_delay_tinv nf={nsel}
Xto2       tap5 d2 db2 busb vdd vss strobe_delay_tinv nf={nsel}
Xto3       tap7 d3 db3 busb vdd vss strobe_delay_tinv nf={nsel}
Xto4       tap9 d4 db4 busb vdd vss strobe_delay_tinv nf={nsel}
Xto5       tap11 d5 db5 busb vdd vss strobe_delay_tinv nf={nsel}
Xto6       tap13 d6 db6 busb vdd vss strobe_delay_tinv nf={nsel}
Xto7       tap15 d7 db7 busb vdd vss strobe_delay_tinv nf={nsel}
Xtodummy   vss vss vdd busb vdd vss strobe_delay_tinv nf={nsel}
Cbusa       busa     vss {0.15f*cscale*wire_scale}
Cbusb       busb     vss {0.15f*cscale*wire_scale}

* step bits, reversed on odd taps
Xxt0       c0 cn3 c3 sxb0 vdd vss strobe_delay_tinv
Xxc0       cn0 c3 cn3 sxb0 vdd vss strobe_delay_tinv
Csxb0       sxb0     vss {0.15f*cscale*wire_scale}
Xxi0       sxb0 sx0 vdd vss strobe_delay_inv
Csx0        sx0      vss {0.15f*cscale*wire_scale}
Xxt1       c1 cn3 c3 sxb1 vdd vss strobe_delay_tinv
Xxc1       cn1 c3 cn3 sxb1 vdd vss strobe_delay_tinv
Csxb1       sxb1     vss {0.15f*cscale*wire_scale}
Xxi1       sxb1 sx1 vdd vss strobe_delay_inv
Csx1        sx1      vss {0.15f*cscale*wire_scale}
Xxt2       c2 cn3 c3 sxb2 vdd vss strobe_delay_tinv
Xxc2       cn2 c3 cn3 sxb2 vdd vss strobe_delay_tinv
Csxb2       sxb2     vss {0.15f*cscale*wire_scale}
Xxi2       sxb2 sx2 vdd vss strobe_delay_inv
Csx2        sx2      vss {0.15f*cscale*wire_scale}

* thermometer
Xth0       sx0 sx1 sx2 thb0 vdd vss strobe_delay_nor3
Xth1       sx1 sx2 thb1 vdd vss strobe_delay_nor2
Xth2       sx1 sx0 sx2 thb2 vdd vss strobe_delay_aoi21
Xth4       sx1 sx0 sx2 thb4 vdd vss strobe_delay_oai21
Xth5       sx2 sx1 thb5 vdd vss strobe_delay_nand2
Xth6       sx2 sx1 sx0 thb6 vdd vss strobe_delay_nand3
Cthb0       thb0     vss {0.15f*cscale*wire_scale}
Xtp0       thb0 th0 vdd vss strobe_delay_inv
Cth0        th0      vss {0.15f*cscale*wire_scale}
Cthb1       thb1     vss {0.15f*cscale*wire_scale}
Xtp1       thb1 th1 vdd vss strobe_delay_inv
Cth1        th1      vss {0.15f*cscale*wire_scale}
Cthb2       thb2     vss {0.15f*cscale*wire_scale}
Xtp2       thb2 th2 vdd vss strobe_delay_inv
Cth2        th2      vss {0.15f*cscale*wire_scale}
Cthb4       thb4     vss {0.15f*cscale*wire_scale}
Xtp4       thb4 th4 vdd vss strobe_delay_inv
Cth4        th4      vss {0.15f*cscale*wire_scale}
Cthb5       thb5     vss {0.15f*cscale*wire_scale}
Xtp5       thb5 th5 vdd vss strobe_delay_inv
Cth5        th5      vss {0.15f*cscale*wire_scale}
Cthb6       thb6     vss {0.15f*cscale*wire_scale}
Xtp6       thb6 th6 vdd vss strobe_delay_inv
Cth6        th6      vss {0.15f*cscale*wire_scale}

* interpolator slices
Xsa0       busa thb0 th0 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb0       busb th0 thb0 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa1       busa thb1 th1 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb1       busb th1 thb1 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa2       busa thb2 th2 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb2       busb th2 thb2 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa3       busa sxb2 sx2 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb3       busb sx2 sxb2 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa4       busa thb4 th4 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb4       busb th4 thb4 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa5       busa thb5 th5 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb5       busb th5 thb5 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa6       busa thb6 th6 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb6       busb th6 thb6 mix vdd vss strobe_delay_tinv nf={nslice}
Xsa7       busa cn3 c3 mix vdd vss strobe_delay_tinv nf={nslice}
Xsb7       busb c3 cn3 mix vdd vss strobe_delay_tinv nf={nslice}
Cmix        mix      vss {0.15f*cscale*wire_scale}

* output driver
Xdr1       mix drv vdd vss strobe_delay_inv nf={ndrv1}
Cdrv        drv      vss {0.15f*cscale*wire_scale}
Xdr2       drv out vdd vss strobe_delay_inv nf={ndrv2}
Cout        out      vss {0.15f*cscale*wire_scale}

.ends strobe_delay_leg

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
.subckt strobe_delay in in_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6
+ clk_even clk_odd vdd vss
Xeven in   e0 e1 e2 e3 e4 e5 e6 clk_even vdd vss strobe_delay_leg
Xodd  in_b o0 o1 o2 o3 o4 o5 o6 clk_odd  vdd vss strobe_delay_leg
.ends strobe_delay
