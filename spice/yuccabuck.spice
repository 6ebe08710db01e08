* yuccabuck: 20 MHz cascode-bridge step-down converter, IHP SG13G2.
* Hand-written top: assembles the xschem leaf cells (build/xschem/*.spice) and
* the synthesised controller (build/ctrl/yuccabuck_ctrl.spice, sg13g2 cells).
* Pins as the architecture's pin table:
*   VIN  2.0-2.4 V power input      VSS  the one ground
*   VCTL 1.1-1.3 V control supply   LX   switch node to the coil
*   FB   output sense (1.0 V)       VREF 0.5 V reference (ramped by the SoC)
*   CLK  20 MHz, VCTL levels        EN   enable, VCTL levels
* Domains: HS = VMID..VIN, LS = VSS..VMID, VCTL = VSS..VCTL.
.subckt yuccabuck VIN VSS VCTL LX FB VREF CLK EN

* ---- supplies: die decoupling and the mid rail -------------------------------
* die decoupling: VIN-VSS beside the bridge, VCTL-VSS for the control blocks
xdecap   VIN VSS VCTL decap
xmid     VIN VMID VINOK VCTL VSS midrail

* ---- bias, ramp, error amplifier, network, comparator (VCTL domain) ---------
xbias    EN IB_OTA IB_CMP IB_RAMP BOK VCTL VSS bias
* the ramp takes VMID: its swing follows VIN
xramp    CLK IB_RAMP RAMP RST CLKOK ISS VMID VCTL VSS ramp
xnet     FB FBN VC VSS type3
* the soft start makes the ota's reference REF: the held VC during the start
* proof (the ota follows it, so VC and the network keep their state), then
* VREF less the gap to the output's level at RUN, until that gap has closed
xss      VREF FB REF HOLD EN IB_OTA ISS VCTL VSS softstart
* the ota compares REF (non-inverting) with FBN (inverting): FB up -> VC down
xota     REF FBN VC IB_OTA HOLD VCTL VIN VSS ota
* TRIP high while the ramp is above VC: higher VC -> later TRIP -> more duty;
* during HOLD the comparator sees VCTL/2, just above the ramp's valley, in place of VC
xcmp     RAMP VC TRIP IB_CMP HOLD VCTL VSS pwm_comp

* ---- controller: synthesised sg13g2 cells on VCTL ---------------------------
* port order as written by flow/v2spice.py from the synthesised netlist
xctrl    CLK EN RST TRIP BOK CLKOK VINOK PWM RUN HOLD VCTL VSS yuccabuck_ctrl

* ---- switching path ----------------------------------------------------------
xdt      PWM RUN HSON LSON VCTL VSS deadtime
* high side: into VMID..VIN; nol OUT = on -> drv -> GPI high -> GP low -> P on
xlshp    HSON HOUTP HOUTN VIN VMID VCTL VSS lsh_up
xnolp    HOUTP HOUTN HON HONB VIN VMID nol
xdrvp    HON GPI VIN VMID drv
* low side: into VSS..VMID; nol OUTB = off -> drv -> GNI low -> GN high -> N on
xlshn    LSON LOUTP LOUTN VMID VSS VCTL VSS lsh_up
xnoln    LOUTP LOUTN LON LONB VMID VSS nol
xdrvn    LONB GNI VMID VSS drv

* ---- power stage: cascode bridge with last driver stages and keepers --------
* HSK = HSON gates the N-side keeper: it conducts only while the high side is
* commanded on, so an idle converter does not feed VMID into the output.
xbridge  VIN VMID VSS LX GPI GNI GP GN HSON bridge
.ends yuccabuck
