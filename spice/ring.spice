* ------------------------------------------------------------------------------
* ring.spice -- banded three-stage differential ring oscillator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Logic cells for the band decoder
* ------------------------------------------------------------------------------

.subckt ring_inverter a y vdd vss
XN     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XP     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
.ends ring_inverter

.subckt ring_nand2 a b y vdd vss
XNA    y      a      x      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
XNB    x      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
XPA    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
XPB    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
.ends ring_nand2

.subckt ring_nand3 a b c y vdd vss
XNA    y      a      x1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ min size, static
XNB    x1     b      x2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ min size, static
XNC    x2     c      vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ min size, static
XPA    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
XPB    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
XPC    y      c      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ min size, static
.ends ring_nand3

.subckt ring_nor2 a b y vdd vss
XNA    y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XNB    y      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XPA    y      a      x      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ min size, static
XPB    x      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ min size, static
.ends ring_nor2

.subckt ring_nor3 a b c y vdd vss
XNA    y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XNB    y      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XNC    y      c      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min size, static
XPA    y      a      x1     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ min size, static
XPB    x1     b      x2     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ min size, static
XPC    x2     c      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ min size, static
.ends ring_nor3

* ------------------------------------------------------------------------------
* Band bank on one ring node
* ------------------------------------------------------------------------------

.subckt ring_bank node t1 t2 t3 t4 t5 t6 t7 vss
XC1   node   b1     sky130_fd_pr__cap_mim_m3_1 w=3.129 l=3.129  $ 21.5 fF, steps of 1.17
XS1    b1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74  $ 0.12 um/fF, Ron*C under 5 ps
XC2   node   b2     sky130_fd_pr__cap_mim_m3_1 w=3.396 l=3.396  $ 25.2 fF, steps of 1.17
XS2    b2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.876 as=0.876 pd=6.62 ps=6.62  $ 0.12 um/fF, Ron*C under 5 ps
XC3   node   b3     sky130_fd_pr__cap_mim_m3_1 w=3.686 l=3.686  $ 29.4 fF, steps of 1.17
XS3    b3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64  $ 0.12 um/fF, Ron*C under 5 ps
XC4   node   b4     sky130_fd_pr__cap_mim_m3_1 w=3.999 l=3.999  $ 34.4 fF, steps of 1.17
XS4    b4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=4.13 l=0.15 ad=1.198 as=1.198 pd=8.84 ps=8.84  $ 0.12 um/fF, Ron*C under 5 ps
XC5   node   b5     sky130_fd_pr__cap_mim_m3_1 w=4.338 l=4.338  $ 40.3 fF, steps of 1.17
XS5    b5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=4.83 l=0.15 ad=1.401 as=1.401 pd=10.24 ps=10.24  $ 0.12 um/fF, Ron*C under 5 ps
XC6   node   b6     sky130_fd_pr__cap_mim_m3_1 w=4.705 l=4.705  $ 47.1 fF, steps of 1.17
XS6    b6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=5.66 l=0.15 ad=1.641 as=1.641 pd=11.9 ps=11.9  $ 0.12 um/fF, Ron*C under 5 ps
XC7   node   b7     sky130_fd_pr__cap_mim_m3_1 w=5.101 l=5.101  $ 55.2 fF, steps of 1.17
XS7    b7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=6.62 l=0.15 ad=1.92 as=1.92 pd=13.82 ps=13.82  $ 0.12 um/fF, Ron*C under 5 ps
.ends ring_bank

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn nbias vdd vss
XIP    outn   inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2x min L for flicker, LVT for tail headroom
XIN    outp   inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2x min L for flicker, LVT for tail headroom
XT     tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 12x XNB, wide for 0.1 V drain at ss
XDP    outp   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ LVT keeps node common mode near 1 V
XDN    outn   outn   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ LVT keeps node common mode near 1 V
XCP    outp   outn   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the diode, no latch
XCN    outn   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the diode, no latch
.ends ring_stage

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt ring vctrl band2 band1 band0 en outp outn ib_ring vdd vss

* enable and band decode
XIEN   en     enb    vdd vss ring_inverter
XIB2   band2  b2n    vdd vss ring_inverter
XG1    band2  band1  band0 t1n vdd vss ring_nor3
XI1    t1n    t1     vdd vss ring_inverter
XG2    band2  band1  t2n    vdd vss ring_nor2
XI2    t2n    t2     vdd vss ring_inverter
XG3A   band1  band0  and10n vdd vss ring_nand2
XG3    b2n    and10n t3     vdd vss ring_nand2
XI4    b2n    t4     vdd vss ring_inverter
XG5A   band1  band0  or10n  vdd vss ring_nor2
XG5    b2n    or10n  t5     vdd vss ring_nor2
XG6    band2  band1  t6n    vdd vss ring_nand2
XI6    t6n    t6     vdd vss ring_inverter
XG7    band2  band1  band0 t7n vdd vss ring_nand3
XI7    t7n    t7     vdd vss ring_inverter

* fixed tail part
XPPIN  ib_ring ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, pin near 1 V
XPFIX  fix    ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA, ring runs at vctrl 0 V
XSFIX  nbias  enb    fix    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, small drop

* control part
XNVI   vid    vctrl  vis    vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ native, on at 0.4 V at ssc
XRVI   vis    vir    vss sky130_fd_pr__res_high_po w=0.35 l=16  $ 15.5 kohm, 19 to 56 uA over the window
XSVI   vir    en     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 1% of the resistor
XPVD   vid    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide LVT, native saturated at 1.2 V
XPVM   vim    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 1:1 with XPVD
XSVM   nbias  enb    vim    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, small drop

* tail mirror input
XNB    nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail L for matching
XNOFF  nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down only

* stages
XS1    outn   outp   p1     n1     nbias vdd vss ring_stage
XS2    p1     n1     p2     n2     nbias vdd vss ring_stage
XS3    p2     n2     outp   outn   nbias vdd vss ring_stage

* band banks
XBp1    p1     t1 t2 t3 t4 t5 t6 t7 vss ring_bank
XBn1    n1     t1 t2 t3 t4 t5 t6 t7 vss ring_bank
XBp2    p2     t1 t2 t3 t4 t5 t6 t7 vss ring_bank
XBn2    n2     t1 t2 t3 t4 t5 t6 t7 vss ring_bank
XBoutp  outp   t1 t2 t3 t4 t5 t6 t7 vss ring_bank
XBoutn  outn   t1 t2 t3 t4 t5 t6 t7 vss ring_bank

* wire loads
Cwp1    p1     vss 12f  $ estimated wire load
Cwn1    n1     vss 12f  $ estimated wire load
Cwp2    p2     vss 12f  $ estimated wire load
Cwn2    n2     vss 12f  $ estimated wire load
Cwoutp  outp   vss 12f  $ estimated wire load
Cwoutn  outn   vss 12f  $ estimated wire load

.ends ring
