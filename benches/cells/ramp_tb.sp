* ramp_tb: valley, peak, RST width, CLKOK after the clock stops and restarts (tt)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../xschem/ramp.spice
.temp 27
.option method=gear reltol=1e-4
vvctl vctl_s 0 1.2
rvctl vctl_s vctl 1
* 20 MHz clock through 50 ohm, stopped from 2 us to 2.5 us
vclk clk_s 0 pwl(0 0 20n 0 20.2n 1.2 45n 1.2 45.2n 0 70n 0 70.2n 1.2 r=20n)
eg clk_g 0 vol='v(clk_s)*(time<2u || time>2.5u ? 1 : 0)'
rclk clk_g clk 50
* bias cell output: 5 uA sunk from IB (stand-in in this unit deck)
iib ib 0 5u
xr clk ib ramp rst clkok vctl 0 ramp
* comparator input
cl ramp 0 50f
.tran 0.05n 3u 0 0.2n
.control
set num_threads=1
run
meas tran valley min v(ramp) from=1.5u to=1.6u
meas tran peak max v(ramp) from=1.5u to=1.6u
meas tran rst_w trig v(rst) val=0.6 rise=30 targ v(rst) val=0.6 fall=30
meas tran clkok_fall when v(clkok)=0.6 fall=1
meas tran clkok_rise when v(clkok)=0.6 rise=1 td=2.3u
meas tran ivctl avg i(vvctl) from=1u to=1.5u
let t_drop = clkok_fall - 2u
echo "clkok_drop_after_stop = $&t_drop"
.endc
.end
