* path: the switching path under a mid-rail error (design review F3, case C4).
* deadtime -> 2x lsh_up -> 2x nol -> 2x drv -> bridge, three copies side by
* side, each on its own supplies: VMID at VIN/2 (copy n), 5 % low (copy l:
* the low side swings 0.95 VIN/2, the high side 1.05 VIN/2) and 5 % high
* (copy h). One PWM source (the controller's output, 50 ohm, 0.2 ns edges)
* drives all three. Each bridge carries 30 mA out of LX (the coil's mean at
* full load), fed from VIN through 0.1 ohm and 0.5 nH with the die's decap
* cell beside it, and VMID comes from its follower's 1 ohm and 400 pF.
*
* "On" is threshold-based at the bridge gates: MN1 is on while GN is above
* its threshold, MP1 while GP is below VIN minus its threshold. Each copy's
* thresholds come from replica devices (one bridge finger, 10u/0.13u, no
* mismatch draw: the bridge's 3600u devices have almost none) at a drain
* current of 0.1 uA * W/L, at the run's corner and temperature.
*
* The latches are not set: RUN stays low for 20 ns while the path reaches its
* off state by level from whatever the operating point left (design review
* L1; at ss_cold the operating point is found by a transient); the figure
* off_err_v says how far GP is below VIN or GN above VSS at 19 ns.
* PWM: RUN rises at 20 ns, then four pulses on a 50 ns clock: 10 % (5 ns),
* 45 %, 90 % (45 ns, then the shortest off time, 5 ns: RST) and a 2 ns
* pulse (the shortest on time the comparator leaves). The dead times are
* taken at the first three pulses of every copy; the overlap counts the
* whole run, the short pulse and the tails included.
* Figures (ns unless named):
*   dt_nom_min/max    both dead times, VMID at VIN/2 (F3 target 0.2-0.5 ns)
*   dt_min, dt_max    both dead times, all three copies (VMID +/-5 % too)
*   dt_ls_hs_min/max  GN off -> GP on, lowest and highest (9 edges)
*   dt_hs_ls_min/max  GP off -> GN on, lowest and highest (9 edges)
*   dt_vmid_low_*, dt_vmid_high_*: each offset copy alone
*   overlap_ns        time with both MN1 and MP1 on, summed over the copies
*                     and the whole run from RUN (must be 0)
*   off_err_v         GP below VIN or GN above VSS just before RUN (V)
*   vthn_v, vthp_v    the replicas' thresholds (V)
*   tpd_*             PWM (VCTL/2) to the bridge gates' thresholds and to LX
*                     (VIN/2), nominal copy, 45 % pulse: the modulator delay
.param vin=2.2
.csparam vin_c={vin}
.csparam vdd_c={vdd}

* ---- the controller's PWM and RUN (VCTL levels) --------------------------------
vpwm  pwm_s 0 pwl(0 0 25n 0 25.2n {vdd} 30n {vdd} 30.2n 0
+ 75n 0 75.2n {vdd} 97.5n {vdd} 97.7n 0
+ 125n 0 125.2n {vdd} 170n {vdd} 170.2n 0
+ 175n 0 175.2n {vdd} 177n {vdd} 177.2n 0)
vrun  run_s 0 pwl(0 0 20n 0 20.2n {vdd})

* ---- one copy: supplies, the path and the bridge (VMID = fm * VIN/2) ------------
.subckt pathcopy pwm_s run_s gp gn lx vthn vthp vin vctl fm=1
vvin  vin_s  0 {vin}
rvin  vin_s  vin_l 0.1
lvin  vin_l  vin 0.5n
vvm   vmid_s 0 {fm*vin/2}
rvm   vmid_s vmid 1
cvm   vmid   0 400p
vvc   vctl_s 0 {vdd}
rvc   vctl_s vctl 1
rpwm  pwm_s  pwm 50
rrun  run_s  run 50
xdecap vin 0 vctl decap
xdt   pwm run hson lson vctl 0 deadtime
xlshp hson houtp houtn vin vmid vctl 0 lsh_up
xnolp houtp houtn hon honb vin vmid nol
xdrvp hon gpi vin vmid drv
xlshn lson loutp loutn vmid 0 vctl 0 lsh_up
xnoln loutp loutn lon lonb vmid 0 nol
xdrvn lonb gni vmid 0 drv
xbr   vin vmid 0 lx gpi gni gp gn hson bridge
* the coil's mean current at 30 mA, out of LX
ilx   lx 0 30m
* threshold replicas: one bridge finger each, diode-connected at 0.1 uA*W/L
xrn   vthn vthn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1 mm_ok=0
irn   vin vthn 7.7u
xrp   vthp vthp vin vin sg13_lv_pmos w=10u l=0.13u ng=1 m=1 mm_ok=0
irp   vthp 0 7.7u
.ends pathcopy

xn pwm_s run_s gpn gnn lxn vthnn vthpn vinn vctln pathcopy fm=1
xl pwm_s run_s gpl gnl lxl vthnl vthpl vinl vctll pathcopy fm=0.95
xh pwm_s run_s gph gnh lxh vthnh vthph vinh vctlh pathcopy fm=1.05

* "on" margins (measurement only): > 0 while the device conducts
bnn onn 0 v = v(gnn) - v(vthnn)
bpn opn 0 v = v(vthpn) - v(gpn)
bnl onl 0 v = v(gnl) - v(vthnl)
bpl opl 0 v = v(vthpl) - v(gpl)
bnh onh 0 v = v(gnh) - v(vthnh)
bph oph 0 v = v(vthph) - v(gph)
* both on (measurement only), summed over the copies, in ns per ns
bov ov 0 v = ((v(onn) > 0) && (v(opn) > 0) ? 1 : 0) + ((v(onl) > 0) && (v(opl) > 0) ? 1 : 0) + ((v(onh) > 0) && (v(oph) > 0) ? 1 : 0)

.tran 20p 195n 0 20p
.control
set num_threads=1
save v(onn) v(opn) v(onl) v(opl) v(onh) v(oph) v(ov) v(pwm_s) v(lxn) v(vinn) v(vinl) v(vinh)
+ v(gpn) v(gnn) v(gpl) v(gnl) v(gph) v(gnh) v(vthnn) v(vthpn)
run
* thresholds found by the replicas (nominal copy, before RUN)
meas tran vthn_v find v(vthnn) at=19n
meas tran vthp_at19 find v(vthpn) at=19n
meas tran vin_at19 find v(vinn) at=19n
let vthp_v = vin_at19 - vthp_at19
echo "vthp_v = $&vthp_v"
* dead times: PWM rises at 25, 75, 125 ns (LS off -> HS on) and falls at
* 30, 97.5, 170 ns (HS off -> LS on); each crossing searched from its PWM edge
let dtlh = vector(9)
let dthl = vector(9)
let idx = 0
foreach c n l h
  foreach e 25e-9 75e-9 125e-9
    let tgnoff = -1
    let tgpon = -1
    meas tran tgnoff when v(on$c)=0 fall=1 td=$e
    meas tran tgpon when v(op$c)=0 rise=1 td=$e
    if (tgnoff < 0) | (tgpon < 0)
      echo "path: copy $c, PWM rise at $e s: a gate never crossed its threshold"
      quit 1
    end
    let dtlh[idx] = (tgpon - tgnoff)*1e9
    let idx = idx + 1
  end
end
let idx = 0
foreach c n l h
  foreach e 30e-9 97.5e-9 170e-9
    let tgpoff = -1
    let tgnon = -1
    meas tran tgpoff when v(op$c)=0 fall=1 td=$e
    meas tran tgnon when v(on$c)=0 rise=1 td=$e
    if (tgpoff < 0) | (tgnon < 0)
      echo "path: copy $c, PWM fall at $e s: a gate never crossed its threshold"
      quit 1
    end
    let dthl[idx] = (tgnon - tgpoff)*1e9
    let idx = idx + 1
  end
end
print dtlh dthl
let dt_ls_hs_min = vecmin(dtlh)
let dt_ls_hs_max = vecmax(dtlh)
let dt_hs_ls_min = vecmin(dthl)
let dt_hs_ls_max = vecmax(dthl)
let dt_min = dt_ls_hs_min
if dt_hs_ls_min < dt_min
  let dt_min = dt_hs_ls_min
end
let dt_max = dt_ls_hs_max
if dt_hs_ls_max > dt_max
  let dt_max = dt_hs_ls_max
end
echo "dt_ls_hs_min = $&dt_ls_hs_min"
echo "dt_ls_hs_max = $&dt_ls_hs_max"
echo "dt_hs_ls_min = $&dt_hs_ls_min"
echo "dt_hs_ls_max = $&dt_hs_ls_max"
echo "dt_min = $&dt_min"
echo "dt_max = $&dt_max"
* each VMID copy's lowest and highest, both directions; the nominal copy's
* (VMID at VIN/2) as dt_nom_min and dt_nom_max
let dtn = vector(6)
let dtl = vector(6)
let dth = vector(6)
let k = 0
while k < 3
  let dtn[k] = dtlh[k]
  let dtn[k+3] = dthl[k]
  let dtl[k] = dtlh[k+3]
  let dtl[k+3] = dthl[k+3]
  let dth[k] = dtlh[k+6]
  let dth[k+3] = dthl[k+6]
  let k = k + 1
end
let dt_nom_min = vecmin(dtn)
let dt_nom_max = vecmax(dtn)
let dt_vmid_low_min = vecmin(dtl)
let dt_vmid_low_max = vecmax(dtl)
let dt_vmid_high_min = vecmin(dth)
let dt_vmid_high_max = vecmax(dth)
echo "dt_nom_min = $&dt_nom_min"
echo "dt_nom_max = $&dt_nom_max"
echo "dt_vmid_low_min = $&dt_vmid_low_min"
echo "dt_vmid_low_max = $&dt_vmid_low_max"
echo "dt_vmid_high_min = $&dt_vmid_high_min"
echo "dt_vmid_high_max = $&dt_vmid_high_max"
* off state reached by level before RUN (19 ns), worst copy
meas tran gpn19 find v(gpn) at=19n
meas tran gnn19 find v(gnn) at=19n
meas tran gpl19 find v(gpl) at=19n
meas tran gnl19 find v(gnl) at=19n
meas tran gph19 find v(gph) at=19n
meas tran gnh19 find v(gnh) at=19n
meas tran vinn19 find v(vinn) at=19n
meas tran vinl19 find v(vinl) at=19n
meas tran vinh19 find v(vinh) at=19n
let offe = vector(6)
let offe[0] = vinn19 - gpn19
let offe[1] = gnn19
let offe[2] = vinl19 - gpl19
let offe[3] = gnl19
let offe[4] = vinh19 - gph19
let offe[5] = gnh19
let off_err_v = vecmax(offe)
echo "off_err_v = $&off_err_v"
* overlap over the whole run, every copy
meas tran ov_s integ v(ov) from=20n to=195n
let overlap_ns = ov_s*1e9
echo "overlap_ns = $&overlap_ns"
* modulator delay, nominal copy, 45 % pulse (PWM at VCTL/2, LX at VIN/2)
let thc = vdd_c/2
let thx = vin_c/2
meas tran t_pwm_r when v(pwm_s)=$&thc rise=1 td=70n
meas tran t_pwm_f when v(pwm_s)=$&thc fall=1 td=90n
meas tran t_gn_off when v(onn)=0 fall=1 td=70n
meas tran t_gp_on when v(opn)=0 rise=1 td=70n
meas tran t_gp_off when v(opn)=0 fall=1 td=90n
meas tran t_gn_on when v(onn)=0 rise=1 td=90n
meas tran t_lx_r when v(lxn)=$&thx rise=1 td=70n
meas tran t_lx_f when v(lxn)=$&thx fall=1 td=90n
let tpd_gn_off_ns = (t_gn_off - t_pwm_r)*1e9
let tpd_gp_on_ns = (t_gp_on - t_pwm_r)*1e9
let tpd_gp_off_ns = (t_gp_off - t_pwm_f)*1e9
let tpd_gn_on_ns = (t_gn_on - t_pwm_f)*1e9
let tpd_lx_rise_ns = (t_lx_r - t_pwm_r)*1e9
let tpd_lx_fall_ns = (t_lx_f - t_pwm_f)*1e9
echo "tpd_gn_off_ns = $&tpd_gn_off_ns"
echo "tpd_gp_on_ns = $&tpd_gp_on_ns"
echo "tpd_gp_off_ns = $&tpd_gp_off_ns"
echo "tpd_gn_on_ns = $&tpd_gn_on_ns"
echo "tpd_lx_rise_ns = $&tpd_lx_rise_ns"
echo "tpd_lx_fall_ns = $&tpd_lx_fall_ns"
.endc
.end
