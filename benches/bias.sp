* bias: the constant-gm bias cell from all-zero.
* Row bias_startup (start_us): VCTL rises in 1 us with EN already high, then
* start-up time to 90 % of the final output current, counted from the start
* of the VCTL ramp (0.1 us), which includes the ramp.
* Printed beside it, unlocked: the start as every converter deck sees it, VCTL
* steady from the operating point with EN low and EN rising at 5 ns (1 ns edge,
* as in the converter decks): time to 90 % of the current, BOK's rise (half of
* VCTL) and its 10-90 % edge, the output current at BOK against its final
* value, the highest BOK before its rise, and the VCTL current of the cell
* (outputs excluded) with EN high and with EN low.
vvctl  vctl_s 0 pwl(0 0 0.1u 0 1.1u {vdd})
rvctl  vctl_s vctl 1
ren    vctl en 1k
xbias  en i1 i2 i3 bok vctl 0 bias
vm1    i1 c1 0
xl1    c1 c1 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
xl2    i2 i2 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
xl3    i3 i3 vctl vctl sg13_lv_pmos w=2u l=1u ng=1 m=1
cbok   bok 0 5f
* the enable start: VCTL steady, EN rises at 5 ns
vvctle vctle_s 0 {vdd}
rvctle vctle_s vctle 1
vene   ene_s 0 pulse(0 {vdd} 5n 1n 1n 1 2)
rene   ene_s ene 1k
xbiase ene j1 j2 j3 boke vctle 0 bias
vmj1   j1 d1 0
vmj2   j2 d2 0
vmj3   j3 d3 0
xm1    d1 d1 vctle vctle sg13_lv_pmos w=2u l=1u ng=1 m=1
xm2    d2 d2 vctle vctle sg13_lv_pmos w=2u l=1u ng=1 m=1
xm3    d3 d3 vctle vctle sg13_lv_pmos w=2u l=1u ng=1 m=1
cboke  boke 0 5f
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
* the enable start (EN at half swing at 5.5 ns)
let je = -i(vmj1)
let iown = -i(vvctle) + i(vmj1) + i(vmj2) + i(vmj3)
meas tran je_final find je at=3.9u
let thj = 0.9*je_final
meas tran t_je when je=$&thj rise=1
let en_start_ns = (t_je - 5.5n)*1e9
echo "en_start_ns = $&en_start_ns"
let bh = 0.5*vdd_c
let bl = 0.1*vdd_c
let bu = 0.9*vdd_c
meas tran t_bok when v(boke)=$&bh rise=1
meas tran t_bok10 when v(boke)=$&bl rise=1
meas tran t_bok90 when v(boke)=$&bu rise=1
meas tran je_bok find je at=$&t_bok
let en_bok_ns = (t_bok - 5.5n)*1e9
echo "en_bok_ns = $&en_bok_ns"
let bok_edge_ns = (t_bok90 - t_bok10)*1e9
echo "bok_edge_ns = $&bok_edge_ns"
let ib_at_bok_pct = 100*je_bok/je_final
echo "ib_at_bok_pct = $&ib_at_bok_pct"
let t_pre = t_bok10 - 1n
meas tran bok_pre_max_v max v(boke) from=0 to=$&t_pre
meas tran i_on find iown at=3.9u
meas tran i_off find iown at=4n
let i_own_ua = i_on*1e6
echo "i_own_ua = $&i_own_ua"
let i_off_na = i_off*1e9
echo "i_off_na = $&i_off_na"
.endc
.end
