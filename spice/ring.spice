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

* The units grow by 1.2, the step that keeps the slowest band's bottom under
* 500 MHz at ff, 125 C and 1.71 V with the fastest band's top over 1200 MHz at ss.
.subckt ring_bank node t1 t2 t3 t4 t5 t6 t7 vss
XC1    node   b1     sky130_fd_pr__cap_mim_m3_1 w=3.482 l=3.482  $ 26.4 fF, 1.2 times the unit before
XS1    b1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.766 as=0.766 pd=5.86 ps=5.86  $ 0.10 um/fF, Ron*C under 7 ps
Cb1    b1     vss    0.98f  $ bottom plate to substrate, M3 area and fringe
XC2    node   b2     sky130_fd_pr__cap_mim_m3_1 w=3.828 l=3.828  $ 31.7 fF, 1.2 times the unit before
XS2    b2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=3.17 l=0.15 ad=0.919 as=0.919 pd=6.92 ps=6.92  $ 0.10 um/fF, Ron*C under 7 ps
Cb2    b2     vss    1.13f  $ bottom plate to substrate, M3 area and fringe
XC3    node   b3     sky130_fd_pr__cap_mim_m3_1 w=4.207 l=4.207  $ 38.0 fF, 1.2 times the unit before
XS3    b3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18  $ 0.10 um/fF, Ron*C under 7 ps
Cb3    b3     vss    1.29f  $ bottom plate to substrate, M3 area and fringe
XC4    node   b4     sky130_fd_pr__cap_mim_m3_1 w=4.622 l=4.622  $ 45.6 fF, 1.2 times the unit before
XS4    b4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=4.56 l=0.15 ad=1.322 as=1.322 pd=9.7 ps=9.7  $ 0.10 um/fF, Ron*C under 7 ps
Cb4    b4     vss    1.49f  $ bottom plate to substrate, M3 area and fringe
XC5    node   b5     sky130_fd_pr__cap_mim_m3_1 w=5.077 l=5.077  $ 54.7 fF, 1.2 times the unit before
XS5    b5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=5.47 l=0.15 ad=1.586 as=1.586 pd=11.52 ps=11.52  $ 0.10 um/fF, Ron*C under 7 ps
Cb5    b5     vss    1.71f  $ bottom plate to substrate, M3 area and fringe
XC6    node   b6     sky130_fd_pr__cap_mim_m3_1 w=5.576 l=5.576  $ 65.7 fF, 1.2 times the unit before
XS6    b6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=6.57 l=0.15 ad=1.905 as=1.905 pd=13.72 ps=13.72  $ 0.10 um/fF, Ron*C under 7 ps
Cb6    b6     vss    1.98f  $ bottom plate to substrate, M3 area and fringe
XC7    node   b7     sky130_fd_pr__cap_mim_m3_1 w=6.121 l=6.121  $ 78.8 fF, 1.2 times the unit before
XS7    b7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=7.88 l=0.15 ad=2.285 as=2.285 pd=16.34 ps=16.34  $ 0.10 um/fF, Ron*C under 7 ps
Cb7    b7     vss    2.29f  $ bottom plate to substrate, M3 area and fringe
.ends ring_bank

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn nbias vdd vss
XIP    outn   inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ min L and wide: speed and tail headroom at ss, -40 C
XIN    outp   inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ min L and wide: speed and tail headroom at ss, -40 C
XT     tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 0.2 V Vdsat at 0.5 mA, short for a fast nbias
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
* It is 40 uA of the bias block's current, whose rise with temperature offsets
* most of the ring's slowing when hot.
XPPIN  ib_ring ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA, L 2 for the supply error
XPFIX  fix    ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 40 uA, ring runs at vctrl 0 V
XSFIX  nbias  enb    fix    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, small drop

* control part
XNVI   vid    vctrl  vis    vss  sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ native, on at 0.4 V at ssc
XRVI   vis    vir    vss sky130_fd_pr__res_high_po w=0.35 l=16  $ 15.5 kohm, 19 to 56 uA over the window
XSVI   vir    en     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 1% of the resistor
XPVD   vid    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ L 1: supply error near 3%, vid pole near 80 MHz
XPVM   vim    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 m=2 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ twice XPVD
XSVM   nbias  enb    vim    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, small drop

* tail reference
* XNB carries the reference current with its drain held at the tails' own
* average voltage, so the tails copy it although they sit near triode at the
* low supply. XNC copies the pair at XNB's current, and its gate follows the
* replica load below.
XNC    nbias  vcas   xref   vss  sky130_fd_pr__nfet_01v8_lvt w=9.87 l=0.15 ad=2.862 as=2.862 pd=20.32 ps=20.32  $ pair density at the reference current
XNB    xref   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=18.6 l=0.35 ad=5.394 as=5.394 pd=37.78 ps=37.78  $ 1/3.44 of a tail
XNOFF  nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down only

* replica load at half the reference current
* Its load runs at a third of the stages' density. In oscillation the tails
* follow the higher input, which sits about 0.12 V above the balanced common
* mode, and the lighter load lifts vcas by as much.
XRP    vcas   vcas   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16.7 l=0.35 ad=4.843 as=4.843 pd=33.98 ps=33.98  $ a third of the loads' density
XRN    vcas   vcas   xrep   vss  sky130_fd_pr__nfet_01v8_lvt w=4.93 l=0.15 ad=1.43 as=1.43 pd=10.44 ps=10.44  $ half of XNC
XRT    xrep   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=9.3 l=0.35 ad=2.697 as=2.697 pd=19.18 ps=19.18  $ half of XNB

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
* Floorplan sketch: the stages sit in a row at a 25 um pitch and each node's
* seven units stand in a 41 um column beside its stage (3.4 to 6.0 um units,
* 1.2 um gaps), with the node on M4 over the top-plate contacts. An inner node
* runs about 75 um (stage to column, along it, on to the next stage's gates
* and its own loads) and an output about 120 um (back to stage 1 and out to
* both buffers), at 0.15 fF/um with the via stacks. Each pair runs side by
* side at twice minimum space, about 0.04 fF/um between p and n.
Cwp1    p1     vss  14f  $ 75 um
Cwn1    n1     vss  14f  $ 75 um
Cwp2    p2     vss  14f  $ 75 um
Cwn2    n2     vss  14f  $ 75 um
Cwoutp  outp   vss  22f  $ 120 um and the buffer taps
Cwoutn  outn   vss  22f  $ 120 um and the buffer taps
Ccw1    p1     n1    3f  $ 75 um side by side
Ccw2    p2     n2    3f  $ 75 um side by side
Ccwout  outp   outn  5f  $ 120 um side by side

.ends ring
