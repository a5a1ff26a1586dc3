* postdiv -- post_divider select changes with the ring at 1 GHz as its clock
* ------------------------------------------------------------------------------
* postdiv.sp -- runt check of the post-divide select on the ring clock
* ------------------------------------------------------------------------------
* Run by scuclk_postdiv (src/main/postdiv_bench.cpp), which includes the
* corner's models, the blocks and the kit's cells, and writes the run
* settings below: the band and vctrl that put the ring nearest 1 GHz, found
* from runs of the ring on its own bias (transistors), since a run of this
* whole deck costs three times one of the ring alone.
.option method=trap
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Run settings, written by scuclk_postdiv
* ------------------------------------------------------------------------------
.param vc=0.8 b2=0 b1=0 b0=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every part starts from the operating point, the ring balanced, and a short
* current pulse into ring_p starts it, as in the runs of the ring alone. A
* ring whose supply ramps from zero runs up to 3.5% fast for tens of ns
* (ss, band 0, 30 to 50 ns), and the settings come from the settled ring.
Vbias     vdd_bias  0    {vdd}
Vring     vdd_ring  0    {vdd}
Vdut      vdd_dut   0    {vdd}
Vlogic    vdd_logic 0    {vdd}
Vtree     vdd_tree  0    {vdd}
Vctrl     vctrl     0    {vc}
Vband2    band2     0    {b2*vdd}
Vband1    band1     0    {b1*vdd}
Vband0    band0     0    {b0*vdd}

* ------------------------------------------------------------------------------
* Bias and its pump-side loads
* ------------------------------------------------------------------------------
Xbias     vdd_bias  0    vdd_bias ib_cp ib_amp ib_ring ib_buf bias
XDcp      ib_cp     ib_cp  vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDamp     ib_amp    ib_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ring and both buffers, wired as in the top level
* ------------------------------------------------------------------------------
Xring     vctrl band2 band1 band0 vdd_ring ring_p ring_n ib_ring vdd_ring 0 ring
Istart    0         ring_p pwl(0 0 0.1n 0 0.11n 50u 0.15n 50u 0.16n 0)
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd_ring 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd_ring 0 cmos_buffer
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
Vsel1     sel1_n    0    pwl(0 0 60.37n 0 60.47n {vdd} 119.83n {vdd} 119.93n 0
+                            142.61n 0 142.71n {vdd} 183.69n {vdd} 183.79n 0)
Vsel2     sel2_n    0    pwl(0 {vdd} 60.37n {vdd} 60.47n 0 80.91n 0 81.01n {vdd}
+                            163.17n {vdd} 163.27n 0 183.49n 0 183.59n {vdd})
Vsel4     sel4_n    0    pwl(0 {vdd} 80.71n {vdd} 80.81n 0 119.63n 0 119.73n {vdd}
+                            142.41n {vdd} 142.51n 0 163.37n 0 163.47n {vdd})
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
tran 20p 226.31n
let ring_period = -1
meas tran ring_period trig v(clk_post) val=$&threshold td=30n rise=1 targ v(clk_post) val=$&threshold td=30n rise=21
meas tran idut avg i(vdut) from=35n to=55n
let ring_mhz = 20/ring_period/1e6
let current_ua = -idut*1e6
echo "ring_mhz = $&ring_mhz"
echo "div1_current_ua = $&current_ua"

* Crossings at mid supply give the phases. The 20% and 80% crossings over the
* same span must match them in number, else a pulse stopped short of a rail.
* Phases are judged against half the period of the slower of 1 GHz and this
* run's own ring, so a ring a little slow does not flatter the ratio and one
* a little fast is judged against 1 GHz.
let judged_hz = target
if ring_period > 0
  let judged_hz = min(target, 20/ring_period)
end
let half_period = 0.5/judged_hz
let narrowest = 10
let runts = 0
let mid_count = 0
let mid_first = 0
let mid_last = 0
foreach fraction 0.5 0.2 0.8
  let level = $fraction*vsupply
  if $fraction = 0.5
    let previous = 40e-9
    let stop = 222e-9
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
