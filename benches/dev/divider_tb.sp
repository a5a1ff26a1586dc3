* divider_tb.sp -- feedback_divider count check, N = 10 to 20

* ------------------------------------------------------------------------------
* Models and cells
* ------------------------------------------------------------------------------
.include corner.spice
.include stdcells.spice
.include spice/feedback_divider.spice
.option method=trap
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vdd       vdd       0    {vdd}
* 80 ps edges through 100 ohm into a kit inverter, as from the cmos_buffer
Vsource   source    0    pulse(0 {vdd} 0 80p 80p 232p 625p)
Rsource   source    drive 100
Xdrive    drive     0    0    vdd  vdd  clk  sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Divider and pfd input load
* ------------------------------------------------------------------------------
Vn4       n4        0    0
Vn3       n3        0    0
Vn2       n2        0    0
Vn1       n1        0    0
Vn0       n0        0    0
Xdut      clk n4 n3 n2 n1 n0 fb vdd 0 feedback_divider
Xpfd      fb        0    0    vdd  vdd  fb_load  sky130_fd_sc_hd__inv_2
Cwfb      fb        0    5f

.control
set num_threads=1
let miscounts = 0
let checks = 0
* fast clock first: top of the ring at the fast corner, then the slow end
foreach frequency 2.2e9 0.3e9
  let period = 1/$frequency
  let width = period/2 - 80e-12
  alter @vsource[pulse] = [ 0 $&vsupply 0 80p 80p $&width $&period ]
  foreach n 10 11 12 13 14 15 16 17 18 19 20
    let bit0 = $n - 2*floor($n/2)
    let bit1 = floor($n/2) - 2*floor($n/4)
    let bit2 = floor($n/4) - 2*floor($n/8)
    let bit3 = floor($n/8) - 2*floor($n/16)
    let bit4 = floor($n/16)
    let level = bit0*vsupply
    alter vn0 dc = $&level
    let level = bit1*vsupply
    alter vn1 dc = $&level
    let level = bit2*vsupply
    alter vn2 dc = $&level
    let level = bit3*vsupply
    alter vn3 dc = $&level
    let level = bit4*vsupply
    alter vn4 dc = $&level
    let tstep = period/50
    let tstop = 8*$n*period
    tran $&tstep $&tstop
    let threshold = vsupply/2
    * four whole output periods after three settling periods
    foreach edge 3 4 5 6
      let next = $edge + 1
      let fb_period = -1
      meas tran fb_period trig v(fb) val=$&threshold rise=$edge targ v(fb) val=$&threshold rise=$&next
      let count = fb_period/period
      let checks = checks + 1
      if fb_period < 0 or abs(count - $n) > 0.25
        let miscounts = miscounts + 1
        echo "miscount: f=$frequency N=$n edge $edge counted $&count"
      end
    end
    destroy all
  end
end
echo "checks = $&checks"
echo "miscounts = $&miscounts"
.endc
.end
