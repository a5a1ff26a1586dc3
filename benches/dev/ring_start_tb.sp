* ring start-up from a supply ramp and from enable
* ------------------------------------------------------------------------------
* ring_start_tb.sp -- ring start-up from supply ramp and enable
* ------------------------------------------------------------------------------

.include corner.spice
.include spice/bias.spice
.include spice/ring.spice
.include spice/cmos_buffer.spice
.include stdcells.spice
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* The supply ramps over 1 us with enable high. Enable then drops at 3.0 us
* and rises again at 3.5 us.
Vsup    vdd      0 pwl(0 0 1u {vdd})
Vload   vdd_load 0 {vdd}
Vc      vctrl    0 0
Vb0     band0    0 0
Vb1     band1    0 0
Vb2     band2    0 0
Ven     en_drive 0 pwl(0 0 3u 0 3.0002u {vdd} 3.5u {vdd} 3.5002u 0)
XDRV    en_drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XBIAS   vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias
XDCP    ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAMP   ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Ring, buffers and their loads
* ------------------------------------------------------------------------------

XRING   vctrl band2 band1 band0 en 0 outp outn ib_ring vdd 0 ring
XBFB    outp outn clk_fb   ib_buf vdd 0 cmos_buffer
XBPOST  outp outn clk_post ib_buf vdd 0 cmos_buffer
XLFB    clk_fb   0 0 vdd_load vdd_load load_fb   sky130_fd_sc_hd__inv_4
XLPOST  clk_post 0 0 vdd_load vdd_load load_post sky130_fd_sc_hd__inv_4
Cwfb    clk_fb   0 10f  $ estimated wire load
Cwpost  clk_post 0 10f  $ estimated wire load

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Band 7 at 0 V is the slowest and weakest setting, band 0 at 1.2 V the fastest.
.control
set num_threads=1
op
let supply = v(vdd_load)
set vsup = "$&supply"
echo "START band vctrl: peak-to-peak of outp-outn and clk_fb after the ramp, with enable low, after restart"
foreach band 7 0
  if $band = 7
    alter Vb0 dc = $vsup
    alter Vb1 dc = $vsup
    alter Vb2 dc = $vsup
    alter Vc dc = 0
    set vc = 0
  else
    alter Vb0 dc = 0
    alter Vb1 dc = 0
    alter Vb2 dc = 0
    alter Vc dc = 1.2
    set vc = 1.2
  end
  tran 20p 4u 0 40p
  let vdiff = v(outp) - v(outn)
  let ringramp = -1
  let ringoff = -1
  let ringrestart = -1
  let clkramp = -1
  let clkoff = -1
  let clkrestart = -1
  meas tran ringramp PP vdiff FROM=2.9u TO=3u
  meas tran ringoff PP vdiff FROM=3.4u TO=3.5u
  meas tran ringrestart PP vdiff FROM=3.9u TO=4u
  meas tran clkramp PP v(clk_fb) FROM=2.9u TO=3u
  meas tran clkoff PP v(clk_fb) FROM=3.4u TO=3.5u
  meas tran clkrestart PP v(clk_fb) FROM=3.9u TO=4u
  echo "START $band $vc ring_pp $&ringramp $&ringoff $&ringrestart clk_pp $&clkramp $&clkoff $&clkrestart"
end
.endc
.end
