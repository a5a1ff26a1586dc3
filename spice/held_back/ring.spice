* ------------------------------------------------------------------------------
* ring.spice -- ring with filtered fixed tail part, held back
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

* The units grow by 1.125 from 36.6 fF. That evens out the steps of bands 1 to 7
* (with 1.2 the slow bands stepped by 1.24 and the fast ones by 1.13), so a
* target picked at the top of a band lies less far above its mid tap, and it
* keeps the slowest band's bottom under 500 MHz at ff, 125 C.
.subckt ring_bank node t1 t2 t3 t4 t5 t6 t7 vss
XC1    node   b1     sky130_fd_pr__cap_mim_m3_1 w=4.127 l=4.127  $ 36.6 fF
XS1    b1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9  $ 0.10 um/fF, Ron*C under 7 ps
Cb1    b1     vss    1.25f  $ bottom plate to substrate, M3 area and fringe
XC2    node   b2     sky130_fd_pr__cap_mim_m3_1 w=4.386 l=4.386  $ 41.2 fF, 1.125 times the unit before
XS2    b2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=4.12 l=0.15 ad=1.195 as=1.195 pd=8.82 ps=8.82  $ 0.10 um/fF, Ron*C under 7 ps
Cb2    b2     vss    1.37f  $ bottom plate to substrate, M3 area and fringe
XC3    node   b3     sky130_fd_pr__cap_mim_m3_1 w=4.661 l=4.661  $ 46.3 fF, 1.125 times the unit before
XS3    b3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=4.63 l=0.15 ad=1.343 as=1.343 pd=9.84 ps=9.84  $ 0.10 um/fF, Ron*C under 7 ps
Cb3    b3     vss    1.50f  $ bottom plate to substrate, M3 area and fringe
XC4    node   b4     sky130_fd_pr__cap_mim_m3_1 w=4.953 l=4.953  $ 52.1 fF, 1.125 times the unit before
XS4    b4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=5.21 l=0.15 ad=1.511 as=1.511 pd=11.0 ps=11.0  $ 0.10 um/fF, Ron*C under 7 ps
Cb4    b4     vss    1.65f  $ bottom plate to substrate, M3 area and fringe
XC5    node   b5     sky130_fd_pr__cap_mim_m3_1 w=5.262 l=5.262  $ 58.6 fF, 1.125 times the unit before
XS5    b5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=5.86 l=0.15 ad=1.699 as=1.699 pd=12.3 ps=12.3  $ 0.10 um/fF, Ron*C under 7 ps
Cb5    b5     vss    1.81f  $ bottom plate to substrate, M3 area and fringe
XC6    node   b6     sky130_fd_pr__cap_mim_m3_1 w=5.591 l=5.591  $ 66.0 fF, 1.125 times the unit before
XS6    b6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78  $ 0.10 um/fF, Ron*C under 7 ps
Cb6    b6     vss    1.99f  $ bottom plate to substrate, M3 area and fringe
XC7    node   b7     sky130_fd_pr__cap_mim_m3_1 w=5.939 l=5.939  $ 74.2 fF, 1.125 times the unit before
XS7    b7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=7.42 l=0.15 ad=2.152 as=2.152 pd=15.42 ps=15.42  $ 0.10 um/fF, Ron*C under 7 ps
Cb7    b7     vss    2.18f  $ bottom plate to substrate, M3 area and fringe
.ends ring_bank

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn nbias vdd vss
XIP    outn   inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ min L and wide: speed and tail headroom at ss, -40 C
XIN    outp   inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ min L and wide: speed and tail headroom at ss, -40 C
XT     tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58  $ 0.2 V Vdsat at 0.5 mA, L 0.5 for flicker; wider loads the tail node and slows band 0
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
* It is 80 uA of the bias block's current, whose rise with temperature offsets
* part of the ring's slowing when hot. XPFIX's gate is filtered, because the
* bias block's noise would otherwise reach all three tails through nbias.
XPPIN  ib_ring ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA, L 2 for the supply error
XRF    ib_ring ibf    vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.3  $ 400 kohm
XCF    ibf    vdd     sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4  $ 2.5 pF: 160 kHz, 1 us to settle at power-up; to vdd so the gate follows the supply
XPFIX  fix    ibf     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 80 uA, ring runs at vctrl 0 V
XSFIX  nbias  enb    fix    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, small drop

* control part
* XRVI is res_xhigh_po, which the kit models flat with temperature, where
* res_high_po rises 9% from -40 to 125 C and the ring would drift further.
XNVI   vid    vctrl  vis    vss  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ native, on at 0.4 V at ssc
XRVI   vis    vir    vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.34  $ 7.9 kohm, 38 to 112 uA over the window
XSVI   vir    en     vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ under 1% of the resistor
XPVD   vid    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ L 1: supply error near 3%, vid pole near 80 MHz
XPVM   vim    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 m=2 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ twice XPVD
XSVM   nbias  enb    vim    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, small drop

* tail reference
* XNB carries the reference current with its drain held at the tails' own
* average voltage, so the tails copy it although they sit near triode at the
* low supply. XNC copies the pair at XNB's current, and its gate follows the
* replica load below. XNB is a stack of two devices at the tails' length,
* because its flicker noise moves all three tails together. The stack gives
* the tails about 5% less current at ss, -40 C than at tt, which takes up part
* of the ring's drift with temperature.
XNC    nbias  vcas   xref   vss  sky130_fd_pr__nfet_01v8_lvt w=19.74 l=0.15 ad=5.725 as=5.725 pd=40.04 ps=40.04  $ pair density at the reference current
XNB    xref   nbias  xnb    vss  sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ W sets 1/1.72 of a tail at tt, with XNB2
XNB2   xnb    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ stacked at the tails' L: four times the area against flicker
XNOFF  nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down only

* replica load at a quarter of the reference current
* Its load runs at a third of the stages' density. In oscillation the tails
* follow the higher input, which sits about 0.12 V above the balanced common
* mode, and the lighter load lifts vcas by as much.
XRP    vcas   vcas   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16.7 l=0.35 ad=4.843 as=4.843 pd=33.98 ps=33.98  $ a third of the loads' density
XRN    vcas   vcas   xrep   vss  sky130_fd_pr__nfet_01v8_lvt w=4.93 l=0.15 ad=1.43 as=1.43 pd=10.44 ps=10.44  $ about a quarter of the reference current
XRT    xrep   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=13.95 l=0.5 ad=4.046 as=4.046 pd=28.48 ps=28.48  $ about a quarter of the reference current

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
