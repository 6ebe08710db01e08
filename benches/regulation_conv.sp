* regulation_conv: the converter of the regulation command bench
* (yuccameas/regulation.py writes the sample's models and cells in place of
* $HEADER and $NETLIST). 30 mA until 1.4 us, then 3 mA; started as the
* function deck. Prints the mean output at 30 mA (1.1-1.4 us) and 3 mA
* (1.8-2.0 us). The slow states start at this sample's own operating point
* from the DC bench (regulation_dc.sp, run first): the network's nodes as it
* gives them, OUT 35 mV above its FB as in the function deck, so that the
* windows see the sample's DC error rather than the settling of a nominal
* start ($FB0, $VC0, $FBN0, $N20 are written by yuccameas/regulation.py).
.include $HEADER
.include $NETLIST
* the controller's kit cells (yuccameas/regulation.py: from PDK_ROOT)
.include $STDCELLS
.include $ROOT/spice/yuccabuck.spice
.include $ROOT/build/ctrl/yuccabuck_ctrl.spice
.csparam vdd_c={vdd}
.csparam vin_c={vin}
* converter on its board, 333 ohm load (benches/converter.inc); EN rises
* at once: while it is low the soft start presets its held VC
.param flat=0 en_rise=0 rload=333 own_vin=0 own_vctl=0 own_clk=0 own_en=0 own_vref=0
.include $ROOT/benches/converter.inc
iload  out 0 pwl(0 27m 1.4u 27m 1.41u 0)
.ic v(out)={$FB0+0.035} v(outc)=0 v(xdut.vc)=$VC0 v(xdut.xss.vcs)=$VC0 v(xdut.fbn)=$FBN0
+ v(xdut.xnet.n2)=$N20 v(xdut.xnet.n3)={$FB0+0.035} v(xdut.xss.ss)=$FBN0 v(xdut.xss.sf)=$FBN0
+ v(xdut.vmid)={vin/2}
* step at most 0.1 ns, method gear at reltol 1e-3 ([spice] options): with
* longer steps Newton fails at the logic edges (timestep too small, design
* review L8; docs/failures.md); against 50 ps, trap and 1e-4 the function
* figures moved by under 0.4 mV and 0.02 points at half the cost (L3, README)
.tran 0.1n 2u 0 0.1n
.control
set num_threads=1
save v(out)
run
meas tran vout_30ma_v avg v(out) from=1.1u to=1.4u
meas tran vout_3ma_v avg v(out) from=1.8u to=2u
.endc
.end
