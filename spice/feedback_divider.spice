* ------------------------------------------------------------------------------
* feedback_divider.spice -- 2/3 cell chain, divide by 8 to 31
* ------------------------------------------------------------------------------

.subckt feedback_divider clk n4 n3 n2 n1 n0 fb vdd vss

* ------------------------------------------------------------------------------
* Cell 0
* ------------------------------------------------------------------------------
* full input rate: counts to 3.4 GHz at ss, 4 GHz at tt
* toggle flip-flop
XMt0p1 toggle0_u state0    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMt0p2 toggle0_v n0_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMt0p3 toggle0_u mod0_b    toggle0_v vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMt0p4 toggle0_x clk       toggle0_u vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMt0n1 toggle0_x state0    toggle0_w vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0n2 toggle0_w mod0_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0n3 toggle0_w n0_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0p5 toggle0_y clk       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0n4 toggle0_y toggle0_x toggle0_e vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0n5 toggle0_e clk       vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0p6 state0    toggle0_y vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMt0n6 state0    clk       toggle0_f vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt0n7 toggle0_f toggle0_y vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
* A held TSPC output dips to about 1.1 V at each clock edge. The inverter
* keeps the next cell's clock under 0.16 V (ss, ssc and ff).
XMc0p  clk1      state0    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMc0n  clk1      state0    vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
* modulus flip-flop
* It samples the next cell's modulus only while clk1 is high, a whole clk
* period after clk1 rose, so the ripple through the chain never races it.
XMm0p1 mod0_u    clk1      vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMm0p2 mod0_x    clk       mod0_u    vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
* Long pull-down: clk1 follows clk by one toggle delay, and at ff, cold a
* fast one let mod0_x fall before mod0_y had evaluated, which left a 0.2 ns
* glitch on fb (cell 0) or lost a whole cycle of cell 3 (N = 17 counted 9).
XMm0n1 mod0_x    clk1      vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0p3 mod0_y    clk       vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0n2 mod0_y    mod0_x    mod0_e    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0n3 mod0_y    mod1_b    mod0_e    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0n4 mod0_e    clk       vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0p4 mod0_b    mod0_y    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMm0n5 mod0_b    clk       mod0_f    vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm0n6 mod0_f    mod0_y    vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
* program bit
XMb0p  n0_b      n0        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMb0n  n0_b      n0        vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Cell 1
* ------------------------------------------------------------------------------
* half rate
* toggle flip-flop
XMt1p1 toggle1_u state1    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt1p2 toggle1_v n1_b      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt1p3 toggle1_u mod1_b    toggle1_v vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt1p4 toggle1_x clk1      toggle1_u vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt1n1 toggle1_x state1    toggle1_w vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1n2 toggle1_w mod1_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1n3 toggle1_w n1_b      vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1p5 toggle1_y clk1      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1n4 toggle1_y toggle1_x toggle1_e vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1n5 toggle1_e clk1      vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1p6 state1    toggle1_y vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMt1n6 state1    clk1      toggle1_f vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMt1n7 toggle1_f toggle1_y vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* clock to the next cell
XMc1p  clk2      state1    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654   as=0.3654   pd=3.1   ps=3.1
XMc1n  clk2      state1    vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* modulus flip-flop
XMm1p1 mod1_u    clk2      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm1p2 mod1_x    clk1      mod1_u    vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
* long pull-down, as in cell 0
XMm1n1 mod1_x    clk2      vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.5  ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1p3 mod1_y    clk1      vdd       vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1n2 mod1_y    mod1_x    mod1_e    vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1n3 mod1_y    mod2_b    mod1_e    vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1n4 mod1_e    clk1      vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1p4 mod1_b    mod1_y    vdd       vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26
XMm1n5 mod1_b    clk1      mod1_f    vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
XMm1n6 mod1_f    mod1_y    vss       vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856   as=0.1856   pd=1.86  ps=1.86
* program bit
XMb1p  n1_b      n1        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMb1n  n1_b      n1        vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Cell 2
* ------------------------------------------------------------------------------
* Quarter rate, static. Cells 2 and 3 run at 50 to 575 MHz, so kit
* flip-flops serve. As TSPC cells, cell 3's modulus stage lost its evaluation
* at ff, -40 C when its x node fell one inverter after clk3 rose (failures
* 10.13). Each flip-flop samples at its clock's rising edge, as before:
*   state2 <- not(state2 and (mod2_b or n2_b))   toggles, or holds high once
*   mod2_b <- state2 or (mod3_b and n4)          active low while clk3 is high
* Drive strength 1 throughout: each output sees at most three gate inputs
* and the 1 fF clock wire.
* toggle flip-flop, Q_N the next cell's clock
Xt2    clk2      toggle2_d vss       vss vdd vdd state2 clk3 sky130_fd_sc_hd__dfxbp_1
Xt2g   mod2_b    n2_b      state2    vss vss vdd vdd toggle2_d sky130_fd_sc_hd__o21ai_1
* modulus flip-flop, n4 low ends the chain here
Xm2    clk2      mod2_d    vss       vss vdd vdd mod2_b sky130_fd_sc_hd__dfxtp_1
Xm2g   mod3_b    n4        state2    vss vss vdd vdd mod2_d sky130_fd_sc_hd__a21o_1
* program bit
XMb2p  n2_b      n2        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMb2n  n2_b      n2        vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Cell 3
* ------------------------------------------------------------------------------
* Eighth rate, static. The last cell's modulus input is always active:
*   state3 <- not(state3 and (mod3_b or n3_b))
*   mod3_b <- state3                              active low while clk4 is high
* toggle flip-flop
Xt3    clk3      toggle3_d vss       vss vdd vdd state3 sky130_fd_sc_hd__dfxtp_1
Xt3g   mod3_b    n3_b      state3    vss vss vdd vdd toggle3_d sky130_fd_sc_hd__o21ai_1
* modulus flip-flop
Xm3    clk3      state3    vss       vss vdd vdd mod3_b sky130_fd_sc_hd__dfxtp_1
* program bit
XMb3p  n3_b      n3        vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42
XMb3n  n3_b      n3        vss       vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218   as=0.1218   pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* fb is cell 0's modulus pulse, one clk period wide and timed by clk
XMfbp  fb        mod0_b    vdd       vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.4872   as=0.4872   pd=3.94  ps=3.94
XMfbn  fb        mod0_b    vss       vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.2436   as=0.2436   pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* estimated wire load, clock spine and fb route
Cwclk  clk       vss       2f
Cwclk1 clk1      vss       1f
Cwclk2 clk2      vss       1f
Cwclk3 clk3      vss       1f
Cwfb   fb        vss       2f

.ends feedback_divider

