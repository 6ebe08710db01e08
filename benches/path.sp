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
*   lv_<cell>_max_v, lv_<cell>_steady_v   largest terminal-pair voltage of the
*                     cell's lv devices over the copies, whole run and steady
*                     (V); cells xdt, xlshp, xlshn, xnolp, xnoln, xdrvp, xdrvn,
*                     xbr (last stages and keepers) and stack (MP1, MP2, MN2, MN1)
*   lv_path_max_v, lv_path_steady_v   the same over every cell but the stacks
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

* 1 Tohm from every node (2 pA at 2 V) and more DC iterations: at ss_cold the
* stacks' inner nodes, held only by leakage, left the operating point
* without a solution
.option rshunt=1e12 itl1=500 itl2=500
.tran 20p 195n 0 20p
.control
set num_threads=1
* every node: the stress figures read each cell's inner nodes
save all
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
* thin-oxide stress of every lv device in the path and the bridge, all three
* copies: largest |gs|, |gd| and |ds| over the whole run, the operating point
* included, and the largest of the three while steady. Steady means from RUN
* on, except the 5 ns after RUN rises and after each PWM edge: before RUN both
* stacks are off while the ideal 30 mA load pulls LX below VSS, a state the
* converter does not have. Each cell port is given an alias vector on its net, and
* pathcopy's own ports one on the deck's nets, so that every device reads
* x<copy>.<instance>.<node>
let ground = 0*time
let wsteady = time gt 20n
foreach e 20 25 30 75 97.5 125 170 175 177
  let wsteady = wsteady * ((time lt {$e}n) + (time gt {$e}n + 5n))
end
* instance, port, pathcopy net
set portmap = ( xdt pwm pwm  xdt run run  xdt hson hson  xdt lson lson  xdt vctl vctl  xdt vss ground
+ xlshp in hson  xlshp outp houtp  xlshp outn houtn  xlshp vh vin  xlshp vl vmid  xlshp vctl vctl  xlshp vss ground
+ xnolp set houtp  xnolp reset houtn  xnolp out hon  xnolp outb honb  xnolp vh vin  xnolp vl vmid
+ xdrvp in hon  xdrvp out gpi  xdrvp vh vin  xdrvp vl vmid
+ xlshn in lson  xlshn outp loutp  xlshn outn loutn  xlshn vh vmid  xlshn vl ground  xlshn vctl vctl  xlshn vss ground
+ xnoln set loutp  xnoln reset loutn  xnoln out lon  xnoln outb lonb  xnoln vh vmid  xnoln vl ground
+ xdrvn in lonb  xdrvn out gni  xdrvn vh vmid  xdrvn vl ground
+ xbr vin vin  xbr vmid vmid  xbr vss ground  xbr lx lx  xbr gpi gpi  xbr gni gni  xbr gp gp  xbr gn gn  xbr hsk hson )
* nol's series nodes 1_s0 and 2_s0 get aliases stack1 and stack2: a list
* variable reads a word with a leading digit as a number
foreach c n l h
  let x{$c}.vin = vin{$c}
  let x{$c}.vctl = vctl{$c}
  let x{$c}.gp = gp{$c}
  let x{$c}.gn = gn{$c}
  let x{$c}.lx = lx{$c}
  let x{$c}.ground = ground
  foreach i xnolp xnoln
    let x{$c}.{$i}.stack1 = v(x{$c}.{$i}.1_s0)
    let x{$c}.{$i}.stack2 = v(x{$c}.{$i}.2_s0)
  end
  let k = 0
  foreach t $portmap
    if k = 0
      set inst = $t
    end
    if k = 1
      set port = $t
    end
    if k = 2
      let x{$c}.{$inst}.{$port} = v(x{$c}.{$t})
    end
    let k = k + 1
    if k = 3
      let k = 0
    end
  end
end
* lv devices of each cell as drawn: name, drain, gate, source
set lvdeadtime = ( mp1 c1 pwm vctl  mn1 c1 pwm vss  mp2 c2 c1 vctl  mn2 c2 c1 vss  mp3 c3 c2 vctl
+ mn3 c3 c2 vss  mpdr dr c1 vctl  mndr xr c1 vss  mcr vss xr vss  mps1r xrb xr vctl  mns1r xrb xr vss
+ mps2r xrs xrb vctl  mns2r xrs xrb vss  mpdf df pwm vctl  mndf xf pwm vss  mcf vss xf vss
+ mps1f xfb xf vctl  mns1f xfb xf vss  mps2f xfs xfb vctl  mns2f xfs xfb vss  mph0 hsb xrs vctl
+ mph1 hsb run vctl  mph2 hsb c2 vctl  mnh2 hsb xrs h_s1  mnh1 h_s1 run h_s0  mnh0 h_s0 c2 vss
+ mpho hson hsb vctl  mnho hson hsb vss  mpl0 lsb xfs vctl  mpl1 lsb run vctl  mpl2 lsb c3 vctl
+ mnl2 lsb xfs l_s1  mnl1 l_s1 run l_s0  mnl0 l_s0 c3 vss  mplo lson lsb vctl  mnlo lson lsb vss )
set lvlsh = ( mni1 inb in vss  mpi1 inb in vctl  mntg int vctl in  mptg int vss in
+ mnd1 g1 inb vss  mpd1 g1 inb vctl  mnd2 g2 g1 vss  mpd2 g2 g1 vctl
+ mnd3 g3 g2 vss  mpd3 g3 g2 vctl  mnd4 g4 g3 vss  mpd4 g4 g3 vctl
+ mps0 s_s0 inb vctl  mns0 setp inb vss  mps1 setp g3 s_s0  mns1 setp g3 vss
+ mpr0 r_s0 int vctl  mnr0 rstp int vss  mpr1 rstp g4 r_s0  mnr1 rstp g4 vss
+ mpa a b vh  mna a b vl  mpb b a vh  mnb b a vl  mca vl vl a  mcb vl vl b
+ mnf b f vl  mnop outp a vl  mpop outp a vh  mnon outn b vl  mpon outn b vh
+ mny f m vl  mpy f m vh  mpp p p vh  mpe m p vh  mpeb b p vh
+ mpq q q vh  mpqa a q vh  mppr p outn vh  mpqr q outp vh )
set lvnol = ( mp10 stack1 reset vh  mn10 q reset vl  mp11 q qb stack1  mn11 q qb vl
+ mp20 stack2 set vh  mn20 qb set vl  mp21 qb q stack2  mn21 qb q vl  mn1 q1 q vl  mp1 q1 q vh
+ mn2 out q1 vl  mp2 out q1 vh  mntg qt vh q  mptg qt vl q  mn3 outb qt vl  mp3 outb qt vh )
set lvdrv = ( mn1 s1 in vl  mp1 s1 in vh  mn2 s2 s1 vl  mp2 s2 s1 vh  mn3 s3 s2 vl  mp3 s3 s2 vh
+ mn4 out s3 vl  mp4 out s3 vh )
* the bridge: last stages and keepers, then the stacks on their own
set lvlast = ( mpdh gp gpi vin  mndh gp gpi vmid  mpdl gn gni vmid  mndl gn gni vss  mkp pi gp vmid
+ mkn1 km gn vmid  mkn2 ni kn km  mk1n k1 hsk vss  mk1p k1 hsk vmid  mk2n k2 k1 vss  mk2p k2 k1 vmid
+ mk3n kn k2 vss  mk3p kn k2 vmid  mlk ni vmid vss )
set lvstack = ( mp1 pi gp vin  mp2 lx vmid pi  mn2 lx vmid ni  mn1 ni gn vss )
* one list of instance-qualified devices; end_<group> counts its words
set lvall = ( )
foreach t $lvdeadtime
  set lvall = ( $lvall xdt.{$t} )
end
let end_xdt = $#lvall
foreach t $lvlsh
  set lvall = ( $lvall xlshp.{$t} )
end
let end_xlshp = $#lvall
foreach t $lvlsh
  set lvall = ( $lvall xlshn.{$t} )
end
let end_xlshn = $#lvall
foreach t $lvnol
  set lvall = ( $lvall xnolp.{$t} )
end
let end_xnolp = $#lvall
foreach t $lvnol
  set lvall = ( $lvall xnoln.{$t} )
end
let end_xnoln = $#lvall
foreach t $lvdrv
  set lvall = ( $lvall xdrvp.{$t} )
end
let end_xdrvp = $#lvall
foreach t $lvdrv
  set lvall = ( $lvall xdrvn.{$t} )
end
let end_xdrvn = $#lvall
foreach t $lvlast
  set lvall = ( $lvall xbr.{$t} )
end
let end_xbr = $#lvall
foreach t $lvstack
  set lvall = ( $lvall xbr.{$t} )
end
let end_stack = $#lvall
set groups = ( xdt xlshp xlshn xnolp xnoln xdrvp xdrvn xbr stack )
foreach g $groups
  let gmax_{$g} = 0
  let gsteady_{$g} = 0
end
let ntok = 0
let j = 0
foreach u $lvall
  if j = 0
    set dev = $u
  end
  if j = 1
    set nd = $u
  end
  if j = 2
    set ng = $u
  end
  if j = 3
    let mgs = 0
    let mgd = 0
    let mds = 0
    let mst = 0
    foreach c n l h
      let vgs = abs(v(x{$c}.{$ng}) - v(x{$c}.{$u}))
      let vgd = abs(v(x{$c}.{$ng}) - v(x{$c}.{$nd}))
      let vds = abs(v(x{$c}.{$nd}) - v(x{$c}.{$u}))
      let v3 = (vgs + vgd + abs(vgs - vgd))/2
      let v3 = (v3 + vds + abs(v3 - vds))/2
      let mgs = (mgs + vecmax(vgs) + abs(mgs - vecmax(vgs)))/2
      let mgd = (mgd + vecmax(vgd) + abs(mgd - vecmax(vgd)))/2
      let mds = (mds + vecmax(vds) + abs(mds - vecmax(vds)))/2
      let mst = (mst + vecmax(v3*wsteady) + abs(mst - vecmax(v3*wsteady)))/2
    end
    echo "lv {$dev}: gs $&mgs gd $&mgd ds $&mds steady $&mst V"
    let mall = (mgs + mgd + abs(mgs - mgd))/2
    let mall = (mall + mds + abs(mall - mds))/2
    foreach g stack xbr xdrvn xdrvp xnoln xnolp xlshn xlshp xdt
      let endg = end_{$g}
      if ntok lt endg
        set grp = $g
      end
    end
    let gm = gmax_{$grp}
    let gs = gsteady_{$grp}
    if mall gt gm
      let gmax_{$grp} = mall
    end
    if mst gt gs
      let gsteady_{$grp} = mst
    end
  end
  let j = j + 1
  let ntok = ntok + 1
  if j = 4
    let j = 0
  end
end
* per cell: largest over the whole run and while steady (V)
let lv_path_max_v = 0
let lv_path_steady_v = 0
foreach g $groups
  let gm = gmax_{$g}
  let gs = gsteady_{$g}
  echo "lv_{$g}_max_v = $&gm"
  echo "lv_{$g}_steady_v = $&gs"
end
* the path's cells with the last stages and keepers, the stacks left to the
* converter's function deck
foreach g xdt xlshp xlshn xnolp xnoln xdrvp xdrvn xbr
  let gm = gmax_{$g}
  let gs = gsteady_{$g}
  let lv_path_max_v = (lv_path_max_v + gm + abs(lv_path_max_v - gm))/2
  let lv_path_steady_v = (lv_path_steady_v + gs + abs(lv_path_steady_v - gs))/2
end
echo "lv_path_max_v = $&lv_path_max_v"
echo "lv_path_steady_v = $&lv_path_steady_v"
.endc
.end
