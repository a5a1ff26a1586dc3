* ------------------------------------------------------------------------------
* loop_filter.spice -- third-order passive loop filter
* ------------------------------------------------------------------------------

.subckt loop_filter cp_out c1_top vctrl vss

* ------------------------------------------------------------------------------
* Zero
* ------------------------------------------------------------------------------
* R1 9.8 kohm, w 1 um like the pump's Rref so Icp*R1 tracks. 2% below the
* planned 10 kohm, to offset the crossover's rise from the smaller C2.
XR1     cp_out  c1_top  vss sky130_fd_pr__res_high_po  w=1      l=29.05
* C1 56 pF
XC1     c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=167.2  l=167.2

* ------------------------------------------------------------------------------
* Second pole
* ------------------------------------------------------------------------------
* C2 0.4 pF less 50 fF on cp_out: the pump presents 30 to 40 fF (switch and
* park gate junctions, amplifier gates) and the wire about 15 fF. The ring's
* control path lags 3 to 7 degrees at the crossover (a pole of 31 to 76 MHz),
* and 0.6 pF left 51.7 degrees of margin at ss with the first ring.
XC2     cp_out  vss         sky130_fd_pr__cap_mim_m3_1 w=13.1   l=13.1

* ------------------------------------------------------------------------------
* Third pole
* ------------------------------------------------------------------------------
* R3 4 kohm
XR3     cp_out  vctrl   vss sky130_fd_pr__res_high_po  w=1      l=11.16
* C3 0.15 pF less 30 fF for the ring's control input and its wire
XC3     vctrl   vss         sky130_fd_pr__cap_mim_m3_1 w=7.6    l=7.6

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* about 100 um each: pump to filter, and filter to the ring's control input
Cwcp    cp_out  vss 15f
Cwvc    vctrl   vss 15f

.ends loop_filter
