* ring frequency per band and control voltage
* ------------------------------------------------------------------------------
* ring_tb.sp -- ring frequency per band and control voltage
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/bias.spice
.include spice/ring.spice
.include spice/cmos_buffer.spice
.include stdcells.spice
.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Every point starts from its DC point with the outputs forced apart, as in
* the oscillator bench. A supply ramp would couple the open bank plates up to
* the node level and run the fast bands a few percent fast.
Vring   vdd_ring 0 {vdd}
Vbuf    vdd_buf  0 {vdd}
Vload   vdd_load 0 {vdd}
Vc      vctrl    0 0.8
Vb0     band0    0 0
Vb1     band1    0 0
Vb2     band2    0 0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The bias block has its own steady supply, so it is settled at every start.
Vbias   vdd_bias 0 {vdd}
XBIAS   vdd_bias 0 vdd_bias ib_cp ib_amp ib_ring ib_buf bias
XDCP    ib_cp  ib_cp  vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAMP   ib_amp ib_amp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ring, buffers and their loads
* ------------------------------------------------------------------------------

XRING   vctrl band2 band1 band0 vdd_ring 0 outp outn ib_ring vdd_ring 0 ring
XBFB    outp outn clk_fb   ib_buf vdd_buf 0 cmos_buffer
XBPOST  outp outn clk_post ib_buf vdd_buf 0 cmos_buffer
XLFB    clk_fb   0 0 vdd_load vdd_load load_fb   sky130_fd_sc_hd__inv_4
XLPOST  clk_post 0 0 vdd_load vdd_load load_post sky130_fd_sc_hd__inv_4
Cwfb    clk_fb   0 10f  $ estimated wire load
Cwpost  clk_post 0 10f  $ estimated wire load
.ic v(outp)={vdd} v(outn)={vdd-0.6}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let supply = v(vdd_load)
set vsup = "$&supply"
let halfsupply = supply / 2
set half = "$&halfsupply"
set bandlist = ( 0 1 2 3 4 5 6 7 )
set vclist = ( 0 0.4 0.6 0.8 1.0 1.2 )
echo "RESULT band vctrl f_mhz duty_fb duty_post i_ring_ma i_buf_ma"
foreach band $bandlist
  let code = $band
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let level0 = bit0 * $vsup
  let level1 = bit1 * $vsup
  let level2 = bit2 * $vsup
  alter Vb0 dc = $&level0
  alter Vb1 dc = $&level1
  alter Vb2 dc = $&level2
  let stop = 75n + 15n * code
  set stop = "$&stop"
  foreach vc $vclist
    alter Vc dc = $vc
    tran 10p $stop 0 10p
    let tper = -1
    let tring = -1
    let rise = -1
    let fall = -1
    let risepost = -1
    let fallpost = -1
    let iring = -1
    let ibuf = -1
    let vdiff = v(outp) - v(outn)
    meas tran tring TRIG vdiff VAL=0 TD=30n RISE=1 TARG vdiff VAL=0 TD=30n RISE=11
    meas tran tper TRIG v(clk_fb) VAL=$half TD=30n RISE=1 TARG v(clk_fb) VAL=$half TD=30n RISE=11
    meas tran rise WHEN v(clk_fb)=$half TD=30n RISE=2
    meas tran risepost WHEN v(clk_post)=$half TD=30n RISE=2
    set risetime = "$&rise"
    set risetimepost = "$&risepost"
    meas tran fall WHEN v(clk_fb)=$half TD=$risetime FALL=1
    meas tran fallpost WHEN v(clk_post)=$half TD=$risetimepost FALL=1
    meas tran iring AVG i(Vring) FROM=30n TO=$stop
    meas tran ibuf AVG i(Vbuf) FROM=30n TO=$stop
    let ir = -iring * 1e3
    let ib = -ibuf * 1e3
    if tper > 0 & rise > 0 & fall > 0 & risepost > 0 & fallpost > 0
      let f = 10 / tper / 1e6
      let period = tper / 10
      let duty = (fall - rise) / period
      let dutypost = (fallpost - risepost) / period
      echo "RESULT $band $vc $&f $&duty $&dutypost $&ir $&ib"
    else
      let fring = 10 / tring / 1e6
      echo "RESULT $band $vc FAILED ring_mhz $&fring $&ir $&ib"
    end
  end
end
.endc
.end
