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
* C1 56 pF as 25 units drawn 5 x 5; at tt the kit's model gives 56.03 pF for
* them against 56.02 pF for one 167.2 um plate. Magic reads another 2.48 pF
* on c1_top beside them, the 99 fF it reads beside a lone unit 25 times.
XC1_1   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_2   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_3   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_4   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_5   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_6   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_7   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_8   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_9   c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_10  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_11  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_12  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_13  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_14  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_15  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_16  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_17  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_18  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_19  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_20  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_21  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_22  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_23  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_24  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31
XC1_25  c1_top  vss         sky130_fd_pr__cap_mim_m3_1 w=33.31  l=33.31

* ------------------------------------------------------------------------------
* Second pole
* ------------------------------------------------------------------------------
* C2 0.4 pF less about 105 fF on cp_out: the pump's devices 30 to 40 fF and
* its drawn wiring about 50 fF (switches, park switches, the replica's input
* and the buffer's input switch), and the drawn filter 20.4 fF (Magic, to vss
* and c1_top; 16.5 fF of it is C2's own plate). With C2 at 13.0 um the
* model's filter fit read 0.452, 0.500 and 0.422 pF at tt, ss and ff, against
* 0.402, 0.447 and 0.359 pF before the pump was drawn, and 12.0 um brings it
* to 0.399, 0.440 and 0.376 pF. The ring's control path lags
* 3 to 7 degrees at the crossover (a pole of 31 to 76 MHz), and 0.6 pF left
* 51.7 degrees of margin at ss with the first ring.
XC2     cp_out  vss         sky130_fd_pr__cap_mim_m3_1 w=12.0   l=12.0

* ------------------------------------------------------------------------------
* Third pole
* ------------------------------------------------------------------------------
* R3 4 kohm
XR3     cp_out  vctrl   vss sky130_fd_pr__res_high_po  w=1      l=11.16
* C3 0.15 pF less 25 fF: the ring's control input about 15 fF and the drawn
* filter 9.8 fF (Magic, to vss and c1_top; 6.4 fF of it is C3's own plate)
XC3     vctrl   vss         sky130_fd_pr__cap_mim_m3_1 w=7.77   l=7.77

.ends loop_filter
