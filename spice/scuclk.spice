* ------------------------------------------------------------------------------
* scuclk.spice -- top level: blocks connected, no devices
* ------------------------------------------------------------------------------
* Included by benches, never listed as a cell. The oscillator path is its own
* level so that the loop bench can run it open-loop on the same wiring.

* ============================================================================
* Oscillator path: ring, buffers and both dividers
* ============================================================================
.subckt scuclk_oscillator vctrl band2 band1 band0 en fstart n4 n3 n2 n1 n0 sel1 sel2 sel4
+ fb clk_out ib_ring ib_buf vdd vss
Xring    vctrl band2 band1 band0 en fstart ring_p ring_n ib_ring vdd vss ring
Xbuf_fb  ring_p ring_n clk_fb ib_buf vdd vss cmos_buffer
Xbuf_out ring_p ring_n clk_post ib_buf vdd vss cmos_buffer
Xdiv     clk_fb n4 n3 n2 n1 n0 fb vdd vss feedback_divider
Xpost    clk_post sel1 sel2 sel4 clk_out vdd vss post_divider

* estimated wire loads
Cwrp     ring_p   vss 4f
Cwrn     ring_n   vss 4f
Cwcf     clk_fb   vss 5f
Cwcp     clk_post vss 5f
Cwfb     fb       vss 5f
.ends scuclk_oscillator

* ============================================================================
* Loop less its detector
* ============================================================================
* The loop bench runs this level with the pump idle to preset the closed
* loop, so the start-up of bias, pump and filter matches the loop's own.
.subckt scuclk_core up upb dn dnb fb clk_out en fstart band2 band1 band0 icp3 icp2 icp1 icp0
+ park tap2 tap1 tap0 n4 n3 n2 n1 n0 sel1 sel2 sel4 vdd vss
Xbias    vdd vss en ib_cp ib_amp ib_ring ib_buf bias
Xpump    up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top ib_cp ib_amp
+ vdd vss charge_pump
Xfilter  cp_out c1_top vctrl vss loop_filter
Xosc     vctrl band2 band1 band0 en fstart n4 n3 n2 n1 n0 sel1 sel2 sel4 fb clk_out ib_ring
+ ib_buf vdd vss scuclk_oscillator

* estimated wire loads
Cwup     up       vss 3f
Cwdn     dn       vss 3f
Cwupb    upb      vss 3f
Cwdnb    dnb      vss 3f
.ends scuclk_core

* ============================================================================
* Clock generator
* ============================================================================
.subckt scuclk ref clk_out en fstart band2 band1 band0 icp3 icp2 icp1 icp0 park tap2 tap1 tap0
+ n4 n3 n2 n1 n0 sel1 sel2 sel4 vdd vss
Xpfd     ref fb up upb dn dnb vdd vss pfd
Xcore    up upb dn dnb fb clk_out en fstart band2 band1 band0 icp3 icp2 icp1 icp0 park tap2
+ tap1 tap0 n4 n3 n2 n1 n0 sel1 sel2 sel4 vdd vss scuclk_core
.ends scuclk
