* postdiv -- post_divider select changes on the ring clock replayed at 1 GHz
* ------------------------------------------------------------------------------
* postdiv.sp -- runt check of the post-divide select on the ring clock
* ------------------------------------------------------------------------------
* Run by scuclk_postdiv (src/main/postdiv_bench.cpp), which includes the
* corner's models, the blocks and the kit's cells, and writes the run
* settings below with the clock sources. The clock is a bench stimulus: one
* settled period of the outputs of the extracted ring alone on its own bias
* (transistors), at the band and vctrl that put it nearest 1 GHz, replayed
* at exactly 1 GHz as sums of sines. It drives both cmos_buffer through
* 100 ohm, so the buffers see the ring's own swing and edges. The ring's
* control path is not in this deck.
* KLU solves the same equations as the default sparse solver, faster, and
* only the nodes that the checks read are kept.
.option method=trap klu
.save v(clk_post) v(clk_out) i(vdut)
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Run settings, written by scuclk_postdiv
* ------------------------------------------------------------------------------
.param period=1n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vbias     vdd_bias  0    {vdd}
Vbuf      vdd_buf   0    {vdd}
Vdut      vdd_dut   0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vtree     vdd_tree  0    {vdd}

* ------------------------------------------------------------------------------
* Bias, with the pump's and the ring's inputs as loads
* ------------------------------------------------------------------------------
Xbias     vdd_bias  0    vdd_bias ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDring    ib_ring   ib_ring vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Replayed ring outputs and both buffers, wired as in the top level
* ------------------------------------------------------------------------------
* 100 ohm is well under the ring's own output resistance, so the buffers'
* inputs follow the replayed outputs within a few ps.
Rclkp     clock_p   ring_p   100
Rclkn     clock_n   ring_n   100
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd_buf 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd_buf 0 cmos_buffer
Cwrp      ring_p    0    4f
Cwrn      ring_n    0    4f
Cwcf      clk_fb    0    5f
Cwcp      clk_post  0    5f
* feedback divider input stands in as one kit inverter
Xfb_load  clk_fb    0    0    vdd_logic vdd_logic fb_load sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* One-hot select from logic: 1, 2, 4, 1, 4, 2, 1
* ------------------------------------------------------------------------------
* Edges of 100 ps through 1 kohm into kit inverters, so each source holds the
* inverse of its select. Change times are unrelated to the clock, and the
* changes are simultaneous, overlapping by 0.2 ns or apart by 0.2 ns.
Vsel1     sel1_n    0    pwl(0 0 30.37n 0 30.47n {vdd} 89.83n {vdd} 89.93n 0
+                            112.61n 0 112.71n {vdd} 153.69n {vdd} 153.79n 0)
Vsel2     sel2_n    0    pwl(0 {vdd} 30.37n {vdd} 30.47n 0 50.91n 0 51.01n {vdd}
+                            133.17n {vdd} 133.27n 0 153.49n 0 153.59n {vdd})
Vsel4     sel4_n    0    pwl(0 {vdd} 50.71n {vdd} 50.81n 0 89.63n 0 89.73n {vdd}
+                            112.41n {vdd} 112.51n 0 133.37n 0 133.47n {vdd})
Rsel1     sel1_n    sel1_in 1k
Rsel2     sel2_n    sel2_in 1k
Rsel4     sel4_n    sel4_in 1k
Xsel1     sel1_in   0    0    vdd_logic vdd_logic sel1 sky130_fd_sc_hd__inv_1
Xsel2     sel2_in   0    0    vdd_logic vdd_logic sel2 sky130_fd_sc_hd__inv_1
Xsel4     sel4_in   0    0    vdd_logic vdd_logic sel4 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Post-divider and its clock-tree load
* ------------------------------------------------------------------------------
Xdut      clk_post sel1 sel2 sel4 clk_out vdd_dut 0 post_divider
Xtree0    clk_out   0    0    vdd_tree vdd_tree tree0 sky130_fd_sc_hd__clkbuf_16
Xtree1    clk_out   0    0    vdd_tree vdd_tree tree1 sky130_fd_sc_hd__clkbuf_16
Xtree2    clk_out   0    0    vdd_tree vdd_tree tree2 sky130_fd_sc_hd__clkbuf_16
Xtree3    clk_out   0    0    vdd_tree vdd_tree tree3 sky130_fd_sc_hd__clkbuf_16
Cwtree    clk_out   0    50f

.control
set num_threads=1
let threshold = vsupply/2
let target = 1e9

* ------------------------------------------------------------------------------
* Select sequence
* ------------------------------------------------------------------------------
tran 20p 196.31n
let clock_period = -1
meas tran clock_period trig v(clk_post) val=$&threshold td=5n rise=1 targ v(clk_post) val=$&threshold td=5n rise=21
meas tran idut avg i(vdut) from=5n to=25n
let clock_mhz = 20/clock_period/1e6
let current_ua = -idut*1e6
echo "clock_mhz = $&clock_mhz"
echo "div1_current_ua = $&current_ua"

* Crossings at mid supply give the phases. The 20% and 80% crossings over the
* same span must match them in number, else a pulse stopped short of a rail.
* Phases are judged against half the 1 GHz period.
let half_period = 0.5/target
let narrowest = 10
let runts = 0
let mid_count = 0
let mid_first = 0
let mid_last = 0
foreach fraction 0.5 0.2 0.8
  let level = $fraction*vsupply
  if $fraction = 0.5
    let previous = 10e-9
    let stop = 192e-9
  else
    let previous = mid_first - 200e-12
    let stop = mid_last + 200e-12
  end
  let count = 0
  let found = 1
  while found > 0
    let crossing = -1
    let start = previous + 2e-12
    meas tran crossing when v(clk_out)=$&level td=$&start cross=1
    if crossing < 0 or crossing > stop
      let found = 0
    else
      if $fraction = 0.5
        if count = 0
          let mid_first = crossing
        else
          let phase = (crossing - previous)/half_period
          if phase < narrowest
            let narrowest = phase
          end
        end
        let mid_last = crossing
      end
      let previous = crossing
      let count = count + 1
    end
  end
  if $fraction = 0.5
    let mid_count = count
  else
    let runts = runts + abs(count - mid_count)
  end
end
* each divide setting must have run: 60 ns at divide by 1 alone gives 120
if mid_count < 150
  let narrowest = 0
end
if runts > 0
  let narrowest = 0
end
echo "crossings = $&mid_count"
echo "runts = $&runts"
echo "min_pulse_ratio = $&narrowest"
.endc
.end
