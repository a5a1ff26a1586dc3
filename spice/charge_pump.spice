* ------------------------------------------------------------------------------
* charge_pump.spice -- current-steering pump with replica and park driver
* ------------------------------------------------------------------------------

.subckt charge_pump up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top
+ ib_cp ib_amp vdd vss

* ------------------------------------------------------------------------------
* Bias inputs
* ------------------------------------------------------------------------------
* low-threshold diodes leave the bias sinks about 1 V of headroom
XMdamp      ib_amp      ib_amp      vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdcp       ib_cp       ib_cp       vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference amplifier tail, 10 uA
XMreftail   ref_tail    ib_amp      vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer bias, 10 uA into an NMOS diode
XMbufbias   buffer_n    ib_amp      vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbufdiode  buffer_n    buffer_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage bias, 10 uA into an NMOS diode
XMoutbias   output_n    ib_cp       vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XModiode    output_n    output_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Supply ladder
* ------------------------------------------------------------------------------
* 36 equal cells of about 10 kohm: fraction 7/36, bottom 8/36, low 11/36,
* mid 16/36, high 21/36, top 24/36
XRlad1   vss       ladder1   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad2   ladder1   ladder2   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad3   ladder2   ladder3   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad4   ladder3   ladder4   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad5   ladder4   ladder5   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad6   ladder5   ladder6   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad7   ladder6   fraction  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad8   fraction  tap_bottom vss sky130_fd_pr__res_high_po w=1 l=29
XRlad9   tap_bottom ladder9  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad10  ladder9   ladder10  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad11  ladder10  tap_low   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad12  tap_low   ladder12  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad13  ladder12  ladder13  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad14  ladder13  ladder14  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad15  ladder14  ladder15  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad16  ladder15  tap_mid   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad17  tap_mid   ladder17  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad18  ladder17  ladder18  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad19  ladder18  ladder19  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad20  ladder19  ladder20  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad21  ladder20  tap_high  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad22  tap_high  ladder22  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad23  ladder22  ladder23  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad24  ladder23  tap_top   vss sky130_fd_pr__res_high_po w=1 l=29
XRlad25  tap_top   ladder25  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad26  ladder25  ladder26  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad27  ladder26  ladder27  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad28  ladder27  ladder28  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad29  ladder28  ladder29  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad30  ladder29  ladder30  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad31  ladder30  ladder31  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad32  ladder31  ladder32  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad33  ladder32  ladder33  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad34  ladder33  ladder34  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad35  ladder34  ladder35  vss sky130_fd_pr__res_high_po w=1 l=29
XRlad36  ladder35  vdd       vss sky130_fd_pr__res_high_po w=1 l=29

* ------------------------------------------------------------------------------
* Unit current reference
* ------------------------------------------------------------------------------
* PMOS pair: the input sits at 0.35 V, below an NMOS pair's range
XMra1       ra_mirror   fraction    ref_tail    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMra2       ref_gate    rref_top    ref_tail    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-threshold, long mirror: sits near the follower's gate and gives the gain
* that keeps the systematic offset under 1 mV
XMra3       ra_mirror   ra_mirror   vss         vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMra4       ref_gate    ra_mirror   vss         vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole of the reference loop
XCref       ref_gate    vss         sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* native follower: its gate stays inside the PMOS amplifier's output range
XMfollow    gate_up     ref_gate    rref_top    vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRref1      rref_top    rref1       vss         sky130_fd_pr__res_high_po w=1 l=28.8
XRref2      rref1       rref2       vss         sky130_fd_pr__res_high_po w=1 l=28.8
XRref3      rref2       rref3       vss         sky130_fd_pr__res_high_po w=1 l=28.8
XRref4      rref3       rref4       vss         sky130_fd_pr__res_high_po w=1 l=28.8
XRref5      rref4       vss         vss         sky130_fd_pr__res_high_po w=1 l=28.8

* unit diode, same size as one up source
XMrefdiode  gate_up     gate_up     vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Code select
* ------------------------------------------------------------------------------
* Each bit passes or blocks the source gates. The code is static, so minimum
* switches will do.
* bit 0
XMicpinv0p  icp0_b      icp0        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicpinv0n  icp0_b      icp0        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup0n    gate_up     icp0        gate_up0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup0p    gate_up     icp0_b      gate_up0    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffup0    gate_up0    icp0        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn0n    gate_dn     icp0        gate_dn0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn0p    gate_dn     icp0_b      gate_dn0    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffdn0    gate_dn0    icp0_b      vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XMicpinv1p  icp1_b      icp1        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicpinv1n  icp1_b      icp1        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup1n    gate_up     icp1        gate_up1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup1p    gate_up     icp1_b      gate_up1    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffup1    gate_up1    icp1        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn1n    gate_dn     icp1        gate_dn1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn1p    gate_dn     icp1_b      gate_dn1    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffdn1    gate_dn1    icp1_b      vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XMicpinv2p  icp2_b      icp2        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicpinv2n  icp2_b      icp2        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup2n    gate_up     icp2        gate_up2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup2p    gate_up     icp2_b      gate_up2    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffup2    gate_up2    icp2        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn2n    gate_dn     icp2        gate_dn2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn2p    gate_dn     icp2_b      gate_dn2    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffdn2    gate_dn2    icp2_b      vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XMicpinv3p  icp3_b      icp3        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicpinv3n  icp3_b      icp3        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup3n    gate_up     icp3        gate_up3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgup3p    gate_up     icp3_b      gate_up3    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffup3    gate_up3    icp3        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn3n    gate_dn     icp3        gate_dn3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtgdn3p    gate_dn     icp3_b      gate_dn3    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffdn3    gate_dn3    icp3_b      vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Up sources and down sinks
* ------------------------------------------------------------------------------
* L 1 um: output resistance over the 0.40 to 1.20 V window, unit area for matching
XMup0       up_drain    gate_up0    vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup1       up_drain    gate_up1    vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup2       up_drain    gate_up2    vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup3       up_drain    gate_up3    vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn0       dn_drain    gate_dn0    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1       dn_drain    gate_dn1    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2       dn_drain    gate_dn2    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn3       dn_drain    gate_dn3    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Steering drive
* ------------------------------------------------------------------------------
XMparkinvp  park_b      park        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMparkinvn  park_b      park        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Park forces every source to the dummy node. The gate of each switch is a
* single NAND or NOR so both sides of a pair see one gate delay. The gates
* are twice their first size: the drawn switch gates carry 10 to 15 fF of
* wire, and with cp_out at 0.6 V at ss, where the up switch's source sits
* only 0.75 V above ground, the pump left 2.8 fC a cycle, a null offset of
* 50 ps (10 ps at twice the width, pump bench on the extracted pump).
* up to output: nand(up, park_b)
XMuo1       up_out_b    up          vdd         vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMuo2       up_out_b    park_b      vdd         vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMuo3       up_out_b    up          up_out_mid  vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMuo4       up_out_mid  park_b      vss         vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* up to dummy: nor(upb, park)
XMud1       up_dum_mid  park        vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMud2       up_dum_b    upb         up_dum_mid  vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMud3       up_dum_b    upb         vss         vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud4       up_dum_b    park        vss         vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* down from output: nor(dnb, park)
XMdo1       dn_out_mid  park        vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdo2       dn_out      dnb         dn_out_mid  vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdo3       dn_out      dnb         vss         vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdo4       dn_out      park        vss         vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* down from dummy: nand(dn, park_b)
XMdd1       dn_dum      dn          vdd         vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd2       dn_dum      park_b      vdd         vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd3       dn_dum      dn          dn_dum_mid  vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdd4       dn_dum_mid  park_b      vss         vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Low-threshold up switches: a standard PMOS dropped 0.3 V at code 10 and
* pushed the sources out of saturation at the top of the window.
XMswuo      cp_out      up_out_b    up_drain    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMswud      dummy       up_dum_b    up_drain    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMswdo      cp_out      dn_out      dn_drain    vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswdd      dummy       dn_dum      dn_drain    vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Replica branch
* ------------------------------------------------------------------------------
* two units, switches scaled to the current density of code 10
XMrepup     rep_up      gate_up     vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrepupsw   replica     vss         rep_up      vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMrepdnsw   replica     vdd         rep_dn      vss sky130_fd_pr__nfet_01v8     w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMrepdn     rep_dn      gate_dn     vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the replica loop
XCrep       replica     vss         sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Replica amplifier
* ------------------------------------------------------------------------------
* The tail is two units from the reference, so each side carries one unit at
* balance and the mirror into gate_dn needs no offset whatever the bias corner.
XMrtailsrc  rtail_n     gate_up     vdd         vdd sky130_fd_pr__pfet_01v8     w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrtaild    rtail_n     rtail_n     vss         vss sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrtail     rep_tail    rtail_n     vss         vss sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* native pair: linear from 0.40 to 1.20 V
XMr1        rep_side    replica     rep_tail    vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr2        rep_other   cp_out      rep_tail    vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr3        rep_side    rep_side    vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr4        rep_other   rep_other   vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr5        gate_dn     rep_side    vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode of one down unit
XMr6        gate_dn     gate_dn     vss         vss sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------
* tap2 tap1 tap0: 000 low, 001 mid, 010 high, 100 bottom, 110 top. The select
* drives only the buffer's gate, so minimum switches will do. tap2 and the
* window-end pair are at the end of the subcircuit.
XMtapinv1p  tap1_b      tap1        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtapinv1n  tap1_b      tap1        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtapinv0p  tap0_b      tap0        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtapinv0n  tap0_b      tap0        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inner taps: tap1 picks high or low, then tap0 overrides with mid
XMselhighn  tap_high    tap1        tap_outer   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselhighp  tap_high    tap1_b      tap_outer   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsellown   tap_low     tap1_b      tap_outer   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsellowp   tap_low     tap1        tap_outer   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselmidn   tap_mid     tap0        tap_inner   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselmidp   tap_mid     tap0_b      tap_inner   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMseloutern tap_outer   tap0_b      tap_inner   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselouterp tap_outer   tap0        tap_inner   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer input: the selected tap while parked, cp_out otherwise
XMinparkn   tap_select  park        buffer_in   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinparkp   tap_select  park_b      buffer_in   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinrunn    cp_out      park_b      buffer_in   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinrunp    cp_out      park        buffer_in   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Dummy buffer and park driver
* ------------------------------------------------------------------------------
XMbtail     buf_tail    buffer_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1        buf_mirror  dummy       buf_tail    vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb2        buf_stage   buffer_in   buf_tail    vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb3        buf_mirror  buf_mirror  vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4        buf_stage   buf_mirror  vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Parked, the amplifier runs at four times its current with its mirror four
* times as wide, so every mirror unit keeps the 5 uA of an output unit and the
* stage stays balanced. At 1x it recovered buf_stage from the rail in about
* 150 ns after a downward slew, and the move rang (5.4 mV at ssc, 14.7 mV at
* ff with res and cap high, 320 ns after the move).
XMbtailpk   buf_tail_pk buffer_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbtailsw   buf_tail    park        buf_tail_pk vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3pk      mirror_pk   buf_mirror  vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb3sw      buf_mirror  park_b      mirror_pk   vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4pk      stage_pk    buf_mirror  vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb4sw      buf_stage   park_b      stage_pk    vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output stage: eight mirror units for 40 uA. Park adds forty units and 200 uA
* of sink together, which keeps the stage balanced and the offset unchanged.
* The sink sets the downward slew of C1, and 100 uA left the mid-to-low move
* 2.1 mV from its tap 320 ns after it at ss.
XMbout      dummy       buf_stage   vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbsink     dummy       output_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The boost PMOS is switched at its gate: a source switch dropped enough to
* unbalance the stage by a few mV.
XMbboost    dummy       boost_gate  vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbgaten    buf_stage   park        boost_gate  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbgatep    buf_stage   park_b      boost_gate  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbgateoff  boost_gate  park        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbsinken   dummy       park        boost_sink  vss sky130_fd_pr__nfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbboostsk  boost_sink  output_n    vss         vss sky130_fd_pr__nfet_01v8     w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation, 1 pF running and none parked. C1 then sets the output
* pole. A full 1 pF left the park move ringing at ssc, and 0.25 pF still rang
* for 300 ns there, since the amplifier's few uA recover buf_stage slowly.
XCbufrun    buf_stage   cc_run      sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
XMccrunn    cc_run      park_b      buf_zero    vss sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMccrunp    cc_run      park        buf_zero    vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XRbuf       buf_zero    dummy       vss         sky130_fd_pr__res_high_po w=1 l=1
* dummy node near C2, so the buffer sees a load like cp_out
XCdummy     dummy       vss         sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Park connections, low threshold on both sides: standard devices leave a dead
* zone near 1.0 V at 1.71 V, cold. The C1 gate is kept narrow on purpose,
* since a wider one let the buffer ring against C1.
XMpkon      dummy       park        cp_out      vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpkop      dummy       park_b      cp_out      vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpk1n      dummy       park        c1_top      vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpk1p      dummy       park_b      c1_top      vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Tap select, window ends
* ------------------------------------------------------------------------------
* These are placed last because the kit draws mismatch in netlist order, and
* devices inserted above would redraw the samples of every device below them.
XMtapinv2p  tap2_b      tap2        vdd         vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtapinv2n  tap2_b      tap2        vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window ends: tap1 picks top or bottom
XMseltopn   tap_top     tap1        tap_end     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMseltopp   tap_top     tap1_b      tap_end     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselbotn   tap_bottom  tap1_b      tap_end     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselbotp   tap_bottom  tap1        tap_end     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap2 takes the window ends over the inner taps
XMselendn   tap_end     tap2        tap_select  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselendp   tap_end     tap2_b      tap_select  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselinnern tap_inner   tap2_b      tap_select  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMselinnerp tap_inner   tap2        tap_select  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends charge_pump
