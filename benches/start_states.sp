* start_states: the converter from each start state of its latches (design
* review L1). The four latches of the switching path (each half's lsh_up latch
* A/B and nol latch Q/QB) power up in either state in silicon; this deck sets
* them with .ic, the case under test and the only latch .ic of the project.
* Case 1: both halves "on" (the worst: both stacks commanded on), run until
* RUN has risen and the converter switches; cases 2-4 (HS on, LS on, both
* off) run 250 ns, past the off state being reached and held. Figures: how
* far GP falls below VIN and GN rises above VSS from 50 ns (one clock) until
* RUN, in each case (worst as start_states.off_err_v), and the switching
* after RUN in case 1 (the fifth LX rise and LX's mean).
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.param hs=1 ls=1 tstop=1.1u
.csparam vdd_c={vdd}
.csparam vin_c={vin}
* converter on its board, 33.3 ohm load (benches/converter.inc)
.param flat=0 en_rise=5n rload=33.3 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
* slow states at their operating point, as the function deck
.ic v(out)=1.035 v(outc)=0 v(xdut.vc)={vcop} v(xdut.xss.vcs)={vcop} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.035 v(xdut.xss.ss)=0.5 v(xdut.xss.sf)=0.5
+ v(xdut.vmid)={vin/2}
* the case under test: "on" is A low, B high in lsh_up and Q high in nol
.ic v(xdut.xlshp.a)={vin-hs*vin/2} v(xdut.xlshp.b)={vin/2+hs*vin/2}
+ v(xdut.xnolp.q)={vin/2+hs*vin/2} v(xdut.xnolp.qb)={vin-hs*vin/2}
+ v(xdut.xlshn.a)={vin/2-ls*vin/2} v(xdut.xlshn.b)={ls*vin/2}
+ v(xdut.xnoln.q)={ls*vin/2} v(xdut.xnoln.qb)={vin/2-ls*vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options): with
* longer steps Newton fails at the logic edges (timestep too small, design
* review L8; docs/failures.md); against 50 ps, trap and 1e-4 the function
* figures moved by under 0.4 mV and 0.02 points at half the cost (L3, README)
.tran 0.1n {tstop} 0 0.1n
.control
set num_threads=1
save v(xdut.gp) v(xdut.gn) v(xdut.run) v(xdut.pwm) v(lx) v(vin)
let worst = 0
* case 1: both on, through RUN
run
let th_run = vdd_c/2
let th_gp = vin_c - 0.5
let th_gp1 = vin_c - 0.1
let th_lx = vin_c/2
meas tran t_run when v(xdut.run)=$&th_run rise=1
let gperr = v(vin) - v(xdut.gp)
meas tran c1_gp_err max gperr from=50n to=$&t_run
meas tran c1_gn_err max v(xdut.gn) from=50n to=$&t_run
meas tran c1_t_gp_off when v(xdut.gp)=$&th_gp1 rise=1
let c1_t_gp_off_ns = c1_t_gp_off*1e9
echo "c1_t_gp_off_ns = $&c1_t_gp_off_ns"
let t_run_us = t_run*1e6
echo "t_run_us = $&t_run_us"
* switching after RUN: the fifth LX rise after RUN, and LX's mean (D VIN)
meas tran t_lx5 when v(lx)=$&th_lx rise=5 from=$&t_run
let lx5_after_run_ns = (t_lx5 - t_run)*1e9
echo "lx5_after_run_ns = $&lx5_after_run_ns"
meas tran lx_mean_v avg v(lx) from=0.8u to=1.1u
set e1 = "$&c1_gp_err"
set e2 = "$&c1_gn_err"
* cases 2-4: 250 ns each (RUN is far off: the whole window is before it)
foreach c 2 3 4
  if $c = 2
    alterparam hs=1
    alterparam ls=0
  end
  if $c = 3
    alterparam hs=0
    alterparam ls=1
  end
  if $c = 4
    alterparam hs=0
    alterparam ls=0
  end
  alterparam tstop=250n
  reset
  run
  let gperr = v(vin) - v(xdut.gp)
  meas tran gp_err max gperr from=50n to=250n
  meas tran gn_err max v(xdut.gn) from=50n to=250n
  echo gp_err_c$c = $&gp_err
  echo gn_err_c$c = $&gn_err
  set gp$c = "$&gp_err"
  set gn$c = "$&gn_err"
end
compose allerr values $e1 $e2 $gp2 $gn2 $gp3 $gn3 $gp4 $gn4
let worst = vecmax(allerr)
echo "off_err_v = $&worst"
.endc
.end
