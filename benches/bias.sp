* bias: the constant-gm bias cell from all-zero; VCTL rises in 1 us with EN
* already high, then start-up time to 90 % of the final output current,
* counted from the start of the VCTL ramp (0.1 us), which includes the ramp.
vvctl  vctl_s 0 pwl(0 0 0.1u 0 1.1u {vdd})
rvctl  vctl_s vctl 1
ren    vctl en 1k
xbias  en i1 i2 i3 bok vctl 0 bias
vm1    i1 c1 0
xl1    c1 c1 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
xl2    i2 i2 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
xl3    i3 i3 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
cbok   bok 0 5f
.csparam vdd_c={vdd}
.tran 2n 4u
.control
set num_threads=1
run
let ib = -i(vm1)
meas tran ib_final find ib at=3.9u
let th = 0.9*ib_final
meas tran t_ib when ib=$&th rise=1
let start_us = (t_ib - 0.1u)*1e6
echo "start_us = $&start_us"
let ib_ua = ib_final*1e6
echo "ib_ua = $&ib_ua"
.endc
.end
