* ------------------------------------------------------------------------------
* ring.spice -- banded three-stage differential ring oscillator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Band bank on one ring node
* ------------------------------------------------------------------------------

* The units grow by 1.125 from 36.6 fF, which evens out the steps of bands 1
* to 7 and keeps the slowest band's bottom under 500 MHz at ff, 125 C. They
* are 4 um wide so that each switch stands beside its unit in one finger.
* The bottom plates' own capacitance and the nodes' wiring come from the
* layout.
.subckt ring_bank node t1 t2 t3 t4 t5 t6 t7 vss
XC1    node   b1     sky130_fd_pr__cap_mim_m3_1 w=4 l=4.26  $ 36.6 fF
XS1    b1     t1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.531 as=0.531 pd=4.24 ps=4.24  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC2    node   b2     sky130_fd_pr__cap_mim_m3_1 w=4 l=4.811  $ 41.2 fF, 1.125 times the unit before
XS2    b2     t2     vss    vss  sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.597 as=0.597 pd=4.7 ps=4.7  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC3    node   b3     sky130_fd_pr__cap_mim_m3_1 w=4 l=5.431  $ 46.3 fF, 1.125 times the unit before
XS3    b3     t3     vss    vss  sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.673 as=0.673 pd=5.22 ps=5.22  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC4    node   b4     sky130_fd_pr__cap_mim_m3_1 w=4 l=6.128  $ 52.1 fF, 1.125 times the unit before
XS4    b4     t4     vss    vss  sky130_fd_pr__nfet_01v8 w=2.61 l=0.15 ad=0.757 as=0.757 pd=5.8 ps=5.8  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC5    node   b5     sky130_fd_pr__cap_mim_m3_1 w=4 l=6.914  $ 58.6 fF, 1.125 times the unit before
XS5    b5     t5     vss    vss  sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 ad=0.85 as=0.85 pd=6.44 ps=6.44  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC6    node   b6     sky130_fd_pr__cap_mim_m3_1 w=4 l=7.796  $ 66.0 fF, 1.125 times the unit before
XS6    b6     t6     vss    vss  sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
XC7    node   b7     sky130_fd_pr__cap_mim_m3_1 w=4 l=8.79  $ 74.2 fF, 1.125 times the unit before
XS7    b7     t7     vss    vss  sky130_fd_pr__nfet_01v8 w=3.71 l=0.15 ad=1.076 as=1.076 pd=8 ps=8  $ 0.05 um/fF: Ron*C under 14 ps, little junction on an open plate
.ends ring_bank

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------

* Junction areas follow the drawn fingers, with each drain on inner strips.
.subckt ring_stage inp inn outp outn nbias vdd vss
XIP    outn   inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ min L and wide: speed and tail headroom at ss, -40 C
XIN    outp   inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ min L and wide: speed and tail headroom at ss, -40 C
XT     tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=13.92 as=18.56 pd=97.74 ps=130.32  $ 0.2 V Vdsat at 0.5 mA, L 0.5 for flicker; wider loads the tail node and slows band 0
XDP    outp   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ LVT keeps node common mode near 1 V
XDN    outn   outn   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ LVT keeps node common mode near 1 V
XCP    outp   outn   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the diode, no latch
XCN    outn   outp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the diode, no latch
.ends ring_stage

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt ring vctrl band2 band1 band0 en fstart outp outn ib_ring vdd vss

* enable and band decode
* Kit logic cells, static once the band is set. t1 to t7 are the thermometer
* code of band2..band0: unit k is switched in when the band is k or more.
XIEN   en     vss vss vdd vdd enb    sky130_fd_sc_hd__inv_1
XIB2   band2  vss vss vdd vdd b2n    sky130_fd_sc_hd__inv_1
XIB1   band1  vss vss vdd vdd b1n    sky130_fd_sc_hd__inv_1
XN10   band1  band0  vss vss vdd vdd nor10  sky130_fd_sc_hd__nor2_1
XA10   band1  band0  vss vss vdd vdd nand10 sky130_fd_sc_hd__nand2_1
XT1    b2n    nor10  vss vss vdd vdd t1     sky130_fd_sc_hd__nand2_1
XT2    b2n    b1n    vss vss vdd vdd t2     sky130_fd_sc_hd__nand2_1
XT3    b2n    nand10 vss vss vdd vdd t3     sky130_fd_sc_hd__nand2_1
XT4    b2n    vss vss vdd vdd t4     sky130_fd_sc_hd__inv_1
XT5    b2n    nor10  vss vss vdd vdd t5     sky130_fd_sc_hd__nor2_1
XT6    b2n    b1n    vss vss vdd vdd t6     sky130_fd_sc_hd__nor2_1
XT7    b2n    nand10 vss vss vdd vdd t7     sky130_fd_sc_hd__nor2_1

* fixed tail part
* It is 80 uA of the bias block's current, whose rise with temperature offsets
* part of the ring's slowing when hot. XPFIX's gate is filtered, because the
* bias block's noise would otherwise reach all three tails through nbias.
* The filter takes microseconds to settle from power-up, so XSF shorts XRF
* while fstart is high, in the controller's idle and start-up states.
XPPIN  ib_ring ib_ring vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA, L 2 for the supply error
XRF    ib_ring ibf    vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.3  $ 400 kohm, no DC current
XSF    ib_ring fstart ibf    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ LVT NMOS: its source sits near 1 V, and a PMOS gets 0.5 V of Vsg at ss cold
XCF    ibf    vdd     sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4  $ 2.5 pF: 160 kHz; to vdd so the gate follows the supply
XPFIX  fix    ibf    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ 80 uA, ring runs at vctrl 0 V
XSFIX  nbias  enb    fix    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, small drop

* control part
XNVI   vid    vctrl  vis    vss  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ native, on at 0.4 V at ssc
XRVI   vis    vir    vss sky130_fd_pr__res_high_po w=0.69 l=16  $ 7.9 kohm, 38 to 112 uA over the window
XSVI   vir    en     vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ under 1% of the resistor
XPVD   vid    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=23.2 as=29.0 pd=162.32 ps=202.9  $ L 1: supply error near 3%, vid pole near 80 MHz
XPVM   vim    vid    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 m=2 ad=23.2 as=29.0 pd=162.32 ps=202.9  $ twice XPVD
XSVM   nbias  enb    vim    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, small drop

* tail reference
* XNB carries the reference current with its drain held at the tails' own
* average voltage, so the tails copy it although they sit near triode at the
* low supply. XNC copies the pair at XNB's current, and its gate follows the
* replica load below. XNB is a stack of two devices at the tails' length,
* because its flicker noise moves all three tails together. The stack gives
* the tails about 5% less current at ss, -40 C than at tt, which takes up part
* of the ring's drift with temperature.
XNC    nbias  vcas   xref   vss  sky130_fd_pr__nfet_01v8_lvt w=19.74 l=0.15 ad=2.862 as=5.725 pd=20.32 ps=40.64  $ pair density at the reference current
XNB    xref   nbias  xnb    vss  sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=18.13 as=22.66 pd=127.3 ps=159.2  $ W sets 1/1.72 of a tail at tt, with XNB2
XNB2   xnb    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=125 l=0.5 ad=18.13 as=22.66 pd=127.3 ps=159.2  $ stacked at the tails' L: four times the area against flicker
XNOFF  nbias  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-down only

* replica load at a quarter of the reference current
* Its load runs at a third of the stages' density. In oscillation the tails
* follow the higher input, which sits about 0.12 V above the balanced common
* mode, and the lighter load lifts vcas by as much.
XRP    vcas   vcas   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16.7 l=0.35 ad=2.42 as=4.843 pd=17.28 ps=34.56  $ a third of the loads' density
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

.ends ring
