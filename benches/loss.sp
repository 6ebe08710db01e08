* loss: the function deck's converter, stimulus and start (benches/function.sp)
* with each block of the top probed (design review L11). The top's body is
* read at deck level (build/loss/yuccabuck_flat.spice: spice/yuccabuck.spice
* without its .subckt and .ends lines, made by `make loss`), because ngspice's
* .probe reaches only instances at deck level. .probe puts a 0 V source in
* each probed pin; p(X) is the power an instance takes through all its pins,
* that is what it dissipates (the bridge's LX power counts as leaving it).
* Over the last 10 cycles (2.5-3 us) it prints, in mW: each block's power
* from VIN, VMID and VCTL and its dissipation; the conduction of each stack
* while its gate is on (GP below VIN - 0.5 V, GN above 0.5 V), the bridge's
* rest (its last driver stages' gate charge, LX and inner-node charge, the
* edges and dead times) and the coil's DCR and 2.5 kohm.
* The flat copy names the top's sense pin FB as OUT, the output node of the
* include's coil and load.
.include $ROOT/build/loss/yuccabuck_flat.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
* the top's .subckt too, never placed: ngspice looks up the subcircuit of
* converter.inc's xdut although flat=1 leaves it out
.include $ROOT/spice/yuccabuck.spice
.param vin=2.2
.csparam vdd_c={vdd}
.csparam vin_c={vin}

* the board of benches/converter.inc, 33.3 ohm load; EN rises at once:
* while it is low the soft start presets its held VC
.param flat=1 en_rise=0 rload=33.3 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
vvss   vss 0 0

* supply pins of each block (pin numbers as in the top's instance lines)
.probe p(xdecap) p(xmid) p(xbias) p(xramp) p(xss) p(xnet) p(xota) p(xcmp) p(xctrl)
+ p(xdt) p(xlshp) p(xnolp) p(xdrvp) p(xlshn) p(xnoln) p(xdrvn) p(xbridge)
.probe i(xdecap,1) i(xdecap,3) i(xmid,1) i(xmid,2) i(xmid,4) i(xbias,6)
+ i(xramp,7) i(xss,8) i(xota,6) i(xota,7) i(xcmp,6) i(xctrl,11) i(xdt,5)
+ i(xlshp,4) i(xlshp,5) i(xlshp,6) i(xnolp,5) i(xnolp,6) i(xdrvp,3)
+ i(xdrvp,4) i(xlshn,4) i(xlshn,6) i(xnoln,5) i(xdrvn,3) i(xbridge,1)
+ i(xbridge,2)

.ic v(out)=1.043 v(outc)=0 v(vc)={vcop} v(xss.vcs)={vcop} v(fbn)=0.5
+ v(xnet.n2)=0.5 v(xnet.n3)=1.043 v(xss.ss)=0.5 v(xss.sf)=0.5
+ v(vmid)={vin/2}
* The probes' 0 V sources stop gear at reltol 1e-3 with a 0.1 ns step
* (timestep too small at 1.25 us, tt): this deck keeps the settings the
* function deck had before review L3, trap at 1e-4 with 50 ps steps, which
* ran it to the end (the later .option line overrides the configuration's)
.option method=trap reltol=1e-4
.tran 0.1n 3u 0 0.05n
.control
set num_threads=1
run
meas tran vout_v avg v(out) from=2.5u to=3u
* block by block: power from VIN, VMID and VCTL, and dissipation, mW
foreach blk xdecap xmid xbias xramp xss xnet xota xcmp xctrl xdt xlshp xnolp xdrvp xlshn xnoln xdrvn xbridge
  let pdis = {$blk}:power
  meas tran m_dis avg pdis from=2.5u to=3u
  let pd = m_dis*1000
  echo "loss.{$blk}.diss_mw = $&pd"
end
* power from each supply at each block's pins (pin names of the cells)
foreach blk xdecap xmid xbias xramp xss xota xcmp xdt xlshp xlshn
  let p_x = v(vctl)*{$blk}:vctl#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vctl_mw = $&pm"
end
let p_x = v(vctl)*xctrl:vdd#branch
meas tran m avg p_x from=2.5u to=3u
let pm = m*1000
echo "loss.xctrl.vctl_mw = $&pm"
foreach blk xdecap xmid xota xbridge
  let p_x = v(vin)*{$blk}:vin#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vin_mw = $&pm"
end
foreach blk xmid xbridge
  let p_x = v(vmid)*{$blk}:vmid#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vmid_mw = $&pm"
end
foreach blk xlshp xnolp xdrvp
  let p_x = v(vin)*{$blk}:vh#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vin_mw = $&pm"
  let p_x = v(vmid)*{$blk}:vl#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vmid_mw = $&pm"
end
foreach blk xlshn xnoln xdrvn
  let p_x = v(vmid)*{$blk}:vh#branch
  meas tran m avg p_x from=2.5u to=3u
  let pm = m*1000
  echo "loss.{$blk}.vmid_mw = $&pm"
end
* stack conduction by gate state, the dead time, the coil
let th_gp = vin_c - 0.5
let pon = v(gp) lt th_gp
let non = v(gn) gt 0.5
let p_pst = pon*(v(vin) - v(lx))*i(lcoil)
let p_nst = non*(0 - v(lx))*i(lcoil)
let p_dcr = i(lcoil)*i(lcoil)*0.3
let p_rq = (v(lx)-v(lxr))*(v(lx)-v(lxr))/2500
let p_vin = -v(vin_src)*i(vvin)
let p_vctl = -v(vctl_src)*i(vvctl)
let p_out = v(out)*v(out)/33.3
meas tran m_pst avg p_pst from=2.5u to=3u
meas tran m_nst avg p_nst from=2.5u to=3u
let p_br = xbridge:power
meas tran m_br avg p_br from=2.5u to=3u
meas tran m_dcr avg p_dcr from=2.5u to=3u
meas tran m_rq avg p_rq from=2.5u to=3u
meas tran m_vin avg p_vin from=2.5u to=3u
meas tran m_vctl avg p_vctl from=2.5u to=3u
meas tran m_out avg p_out from=2.5u to=3u
let a = m_pst*1000
echo "loss.p_stack_on_mw = $&a"
let a = m_nst*1000
echo "loss.n_stack_on_mw = $&a"
let a = (m_br - m_pst - m_nst)*1000
echo "loss.bridge_rest_mw = $&a"
let a = m_dcr*1000
echo "loss.coil_dcr_mw = $&a"
let a = m_rq*1000
echo "loss.coil_rq_mw = $&a"
let a = m_vin*1000
echo "loss.in_vin_mw = $&a"
let a = m_vctl*1000
echo "loss.in_vctl_mw = $&a"
let a = m_out*1000
echo "loss.out_mw = $&a"
.endc
.end
