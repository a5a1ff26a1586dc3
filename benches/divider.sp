* divider -- feedback_divider counts for N = 10 to 20 on the ring clock
* ------------------------------------------------------------------------------
* divider.sp -- feedback_divider count check with the ring as its clock
* ------------------------------------------------------------------------------
* Run by scuclk_divider (src/main/divider_bench.cpp) once at the ring's
* fastest setting (band 0, vctrl 1.2 V) and once at its slowest (band 7,
* vctrl 0.4 V), the two side by side. It includes the corner's models, the
* blocks and the kit's cells, and writes the run settings below, with span
* from the clock period of a run of the ring alone on its own bias
* (transistors) at the same setting.
* Trap integration is damped (xmu 0.4, where 0.5 is the plain rule). At the
* slowest setting the step limit is near 170 ps, and undamped ringing there
* lifted a discharged TSPC node by 1 V in one step and dropped counts
* (failures 10.13). The damped deck's clock runs 3.6 to 5.5% faster than the
* ring alone, which the span allows.
.option method=trap xmu=0.4
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Run settings, written by scuclk_divider
* ------------------------------------------------------------------------------
* Each divider steps through its share of N and holds each value for four of
* its output periods. start is where N first changes, and span is four clock
* periods of the ring alone stretched by 5%, so a value N lasts N spans.
.param vc=1.2 b2=0 b1=0 b0=0 span=2n
.param start=40n
.csparam clock_span={span}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring and buffers ramp at every run so the ring starts afresh. The bias
* has its own steady supply and is settled from the operating point. With the
* ring balanced in the operating point instead, the operating point of this
* deck failed at ss, 125 C (gmin and source stepping both failed), so the
* ramp stays, and span carries a margin for the ramped ring's speed.
Vbias     vdd_bias  0    {vdd}
Vring     vdd_ring  0    pwl(0 0 1n {vdd})
Vdut      vdd_dut   0    {vdd}
Vlogic    vdd_logic 0    {vdd}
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
* The second divider on the output buffer stands in for the post-divider's
* input stage and halves the run, so N = 10 to 15 runs on the feedback side
* and N = 16 to 20 on the output side.
Xring     vctrl band2 band1 band0 vdd_ring ring_p ring_n ib_ring vdd_ring 0 ring
Xbuf_fb   ring_p ring_n clk_fb   ib_buf vdd_ring 0 cmos_buffer
Xbuf_out  ring_p ring_n clk_post ib_buf vdd_ring 0 cmos_buffer
Cwrp      ring_p    0    4f
Cwrn      ring_n    0    4f
Cwcf      clk_fb    0    5f
Cwcp      clk_post  0    5f

* ------------------------------------------------------------------------------
* Divide ratios from the register
* ------------------------------------------------------------------------------
* Edges of 100 ps through 1 kohm. N = 10 to 15 starts at 0, 10, 21, 33, 46
* and 60 spans, N = 16 to 20 at 0, 16, 33, 51 and 70 spans.
Van4 an4_src 0 0
Van3 an3_src 0 {vdd}
Van2 an2_src 0 pwl(0 0 {start+span*21} 0 {start+span*21+100p} {vdd})
Van1 an1_src 0 pwl(0 {vdd} {start+span*21} {vdd} {start+span*21+100p} 0
+ {start+span*46} 0 {start+span*46+100p} {vdd})
Van0 an0_src 0 pwl(0 0 {start+span*10} 0 {start+span*10+100p} {vdd}
+ {start+span*21} {vdd} {start+span*21+100p} 0 {start+span*33} 0
+ {start+span*33+100p} {vdd} {start+span*46} {vdd} {start+span*46+100p} 0
+ {start+span*60} 0 {start+span*60+100p} {vdd})
Vbn4 bn4_src 0 {vdd}
Vbn3 bn3_src 0 0
Vbn2 bn2_src 0 pwl(0 0 {start+span*70} 0 {start+span*70+100p} {vdd})
Vbn1 bn1_src 0 pwl(0 0 {start+span*33} 0 {start+span*33+100p} {vdd}
+ {start+span*70} {vdd} {start+span*70+100p} 0)
Vbn0 bn0_src 0 pwl(0 0 {start+span*16} 0 {start+span*16+100p} {vdd}
+ {start+span*33} {vdd} {start+span*33+100p} 0 {start+span*51} 0
+ {start+span*51+100p} {vdd} {start+span*70} {vdd} {start+span*70+100p} 0)
Ran4 an4_src an4 1k
Ran3 an3_src an3 1k
Ran2 an2_src an2 1k
Ran1 an1_src an1 1k
Ran0 an0_src an0 1k
Rbn4 bn4_src bn4 1k
Rbn3 bn3_src bn3 1k
Rbn2 bn2_src bn2 1k
Rbn1 bn1_src bn1 1k
Rbn0 bn0_src bn0 1k

* ------------------------------------------------------------------------------
* Dividers and the detector's fb input
* ------------------------------------------------------------------------------
Xdiv_a    clk_fb an4 an3 an2 an1 an0 fb_a vdd_dut 0 feedback_divider
Cwfb_a    fb_a      0    5f
Xpfd_a    fb_a      0    0    vdd_logic vdd_logic load_a sky130_fd_sc_hd__inv_2
Xdiv_b    clk_post bn4 bn3 bn2 bn1 bn0 fb_b vdd_dut 0 feedback_divider
Cwfb_b    fb_b      0    5f
Xpfd_b    fb_b      0    0    vdd_logic vdd_logic load_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
let threshold = vsupply/2
let miscounts = 0
let checks = 0
let n_values = vector(11)
let n_starts = vector(11)
let n_values[0] = 10
let n_values[1] = 11
let n_values[2] = 12
let n_values[3] = 13
let n_values[4] = 14
let n_values[5] = 15
let n_values[6] = 16
let n_values[7] = 17
let n_values[8] = 18
let n_values[9] = 19
let n_values[10] = 20
let n_starts[0] = 0
let n_starts[1] = 10
let n_starts[2] = 21
let n_starts[3] = 33
let n_starts[4] = 46
let n_starts[5] = 60
let n_starts[6] = 0
let n_starts[7] = 16
let n_starts[8] = 33
let n_starts[9] = 51
let n_starts[10] = 70

* The run ends ten clock periods after the last N has held its four spans.
let clock_period = clock_span/4
let tstep = clock_period/30
let stop = 40e-9 + 90*clock_span + 10*clock_period + tstep/2
tran $&tstep $&stop

* clock period over 200 cycles of the run; the command refuses a run whose
* clock is slower than span allows for
let run_period = -1
meas tran run_period trig v(clk_fb) val=$&threshold td=30n rise=1 targ v(clk_fb) val=$&threshold td=30n rise=201
let run_period = run_period/200
let clock_mhz = 1e-6/run_period

* Each N holds four output periods. The first two carry the change, and
* the whole period after them is checked: the Nth rising clock edge after
* its first fb edge must come before its second, and the next clock edge
* after it. Clock edges are counted, since the ring's period moves by about
* 1% from cycle to cycle at the slowest setting and drifts after the ramp.
let k = 0
while k < 11
  let n = n_values[k]
  let n_next = n + 1
  let window = 40e-9 + clock_span*n_starts[k] + 2*n*clock_period
  let edge1 = -1
  let edge2 = -1
  let clock_n = -1
  let clock_next = -1
  if k < 6
    meas tran edge1 when v(fb_a)=$&threshold rise=1 td=$&window
    meas tran edge2 when v(fb_a)=$&threshold rise=2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_fb)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_fb)=$&threshold rise=$&n_next td=$&edge1
    end
  else
    meas tran edge1 when v(fb_b)=$&threshold rise=1 td=$&window
    meas tran edge2 when v(fb_b)=$&threshold rise=2 td=$&window
    if edge1 > 0
      meas tran clock_n when v(clk_post)=$&threshold rise=$&n td=$&edge1
      meas tran clock_next when v(clk_post)=$&threshold rise=$&n_next td=$&edge1
    end
  end
  let checks = checks + 1
  let right = 0
  if edge1 > 0 and edge2 > 0 and clock_n > 0 and clock_next > 0
    if clock_n < edge2 and edge2 < clock_next
      let right = 1
    end
  end
  if right = 0
    let miscounts = miscounts + 1
    let count = (edge2 - edge1)/run_period
    echo "miscount: N=$&n, fb edges $&edge1 and $&edge2, about $&count mean clock periods apart"
  end
  let k = k + 1
end
echo "clock_mhz = $&clock_mhz"
echo "checks = $&checks"
echo "miscounts = $&miscounts"
.endc
.end
