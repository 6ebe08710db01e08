* the converter decks' board around xdut: each source with its impedance
* from the architecture's pin table, the coil and output capacitor off the
* die, and the load. A deck sets every parameter before the include:
*   flat       1 where the deck reads the top's body at deck level in place
*              of xdut (benches/loss.sp)
*   en_rise    when EN rises (1 ns edge)
*   rload      load from OUT to ground, 0 for none (the deck draws its own)
*   own_vin, own_vctl, own_clk, own_en, own_vref
*              1 where the deck drives that source's node (vin_src, vctl_src,
*              clk_src, en_src, vref_src) itself; its impedance stays here
* ngspice substitutes the parameters of lines that an .if leaves out too, so
* en_rise and rload need values even where they are not used.
* vcop: VC's operating point at 30 mA (function runs at tt, ss_cold and
* ff_hot), for the decks' .ic on VC and the soft start's held copy
.param vcop={vdd < 1.15 ? 0.586 : (vdd > 1.25 ? 0.650 : 0.621)}

* VIN
.if (own_vin == 0)
vvin   vin_src 0 {vin}
.endif
rvin   vin_src vin_l 0.1
lvin   vin_l vin 0.5n
* the package inductance with its losses: damps the 400 MHz ring with the
* die decoupling, and keeps Newton from failing at its edges
rlvin  vin_l vin 1

* VCTL
.if (own_vctl == 0)
vvctl  vctl_src 0 {vdd}
.endif
rvctl  vctl_src vctl 1

* CLK, 20 MHz from the SoC
.if (own_clk == 0)
vclk   clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
.endif
rclk   clk_src clk 50

* EN
.if (own_en == 0)
ven    en_src 0 pulse(0 {vdd} {en_rise} 1n 1n 1 2)
.endif
ren    en_src en 50

* VREF
.if (own_vref == 0)
vvref  vref_src 0 0.5
.endif
rvref  vref_src vref 1k

.if (flat == 0)
xdut   vin 0 vctl lx out vref clk en yuccabuck
.endif

* coil: 1 uH, DCR 0.3 ohm, losses across it
lcoil  lx lxr 1u
rdcr   lxr out 0.3
rq     lx lxr 2.5k
* output capacitor with its ESR
cout   out outc 470n
resr   outc 0 10m

.if (rload > 0)
rload  out 0 {rload}
.endif
