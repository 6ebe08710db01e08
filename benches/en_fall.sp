* en_fall: EN falls while the converter switches (design review F9), at the
* coil current's peak (as the high side turns off) and at its valley (as it
* turns on), at 30 mA and at 3 mA (forced conduction: the valley current is
* negative at 3 mA). RUN falls at once with EN and the deadtime cell holds
* both halves off, so the coil's current must find its own path: LX flies to
* below VSS after the peak and above VIN after a negative valley.
* Each case: a first run to 1.06 us finds the first PWM fall (peak) and rise
* (valley) after 1.0 us; the second run repeats it with EN falling at that
* edge and runs 0.3 us on. Slow states start as in the function deck.
* Figures per case (c1 30 mA peak, c2 30 mA valley, c3 3 mA peak, c4 3 mA
* valley): the coil current at EN's fall, LX's lowest and highest after it,
* and the largest voltage across any terminal pair of each lv bridge device
* after EN's fall (F4: 1.65 V in transients), en_fall.stress_max_v the worst.
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.param vin=2.2
.param rl=33.3 ten=10u tstop=1.06u
.csparam vdd_c={vdd}
.csparam vin_c={vin}
vvin   vin_src 0 {vin}
rvin   vin_src vin_l 0.1
lvin   vin_l vin 0.5n
vvctl  vctl_src 0 {vdd}
rvctl  vctl_src vctl 1
vclk   clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk   clk_src clk 50
ven    en_src 0 pwl(0 0 5n 0 6n {vdd} {ten} {vdd} {ten+1n} 0)
ren    en_src en 50
vvref  vref_src 0 0.5
rvref  vref_src vref 1k
xdut   vin 0 vctl lx out vref clk en yuccabuck
lcoil  lx lxr 1u
rdcr   lxr out 0.3
rq     lx lxr 2.5k
cout   out outc 470n
resr   outc 0 10m
rload  out 0 {rl}
.ic v(out)=1.035 v(outc)=0 v(xdut.vc)={7*vdd/12} v(xdut.fbn)=0.5
+ v(xdut.xnet.n2)=0.5 v(xdut.xnet.n3)=1.035 v(xdut.vmid)={vin/2}
.tran 0.1n {tstop} 0 0.1n
.control
set num_threads=1
save v(xdut.pwm) v(en) v(lx) v(vin) v(xdut.vmid) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
+ v(xdut.gp) v(xdut.gn) i(lcoil)
let worst = 0
let th = vdd_c/2
foreach load 33.3 333
  alterparam rl = $load
  alterparam ten = 10u
  alterparam tstop = 1.06u
  reset
  run
  meas tran t_pk when v(xdut.pwm)=$&th fall=1 from=1.0u
  meas tran t_vl when v(xdut.pwm)=$&th rise=1 from=1.0u
  set tpk = "$&t_pk"
  set tvl = "$&t_vl"
  foreach edge $tpk $tvl
    alterparam ten = $edge
    alterparam tstop = 1.4u
    reset
    run
    let t0 = $edge
    let t1 = t0 + 0.3u
    meas tran il_at_en find i(lcoil) at=$&t0
    meas tran lx_min min v(lx) from=$&t0 to=$&t1
    meas tran lx_max max v(lx) from=$&t0 to=$&t1
    let vmp1 = v(vin) - v(xdut.xbridge.pi)
    let vmp2 = v(xdut.xbridge.pi) - v(lx)
    let vmn2 = v(lx) - v(xdut.xbridge.ni)
    let vmn1 = v(xdut.xbridge.ni)
    let vgmp1 = v(vin) - v(xdut.gp)
    let vgmp2 = v(xdut.xbridge.pi) - v(xdut.vmid)
    let vgdp2 = v(xdut.vmid) - v(lx)
    let vgdn2 = v(lx) - v(xdut.vmid)
    let vgsn2 = v(xdut.vmid) - v(xdut.xbridge.ni)
    let vgmn1 = v(xdut.gn)
    meas tran s1 max abs(vmp1) from=$&t0 to=$&t1
    meas tran s2 max abs(vmp2) from=$&t0 to=$&t1
    meas tran s3 max abs(vmn2) from=$&t0 to=$&t1
    meas tran s4 max abs(vmn1) from=$&t0 to=$&t1
    meas tran s5 max abs(vgdp2) from=$&t0 to=$&t1
    meas tran s6 max abs(vgdn2) from=$&t0 to=$&t1
    meas tran s7 max abs(vgsn2) from=$&t0 to=$&t1
    meas tran s8 max abs(vgmp2) from=$&t0 to=$&t1
    let ilma = il_at_en*1000
    echo "case rl=$load ten=$edge: il_ma = $&ilma lx_min = $&lx_min lx_max = $&lx_max"
    echo "  mp1_vds $&s1 mp2_vds $&s2 mn2_vds $&s3 mn1_vds $&s4 mp2_vdg $&s5 mn2_vdg $&s6 mn2_vgs $&s7 mp2_vsg $&s8"
    compose sv values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8
    let smax = vecmax(sv)
    if smax gt worst
      let worst = smax
    end
  end
end
echo "stress_max_v = $&worst"
.endc
.end
