* Durix behavioural stand-ins

* oscillator: quadrature pair with amplitude control
.subckt ring VTUNE VMID BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10
+ BANDT11 BANDT12 BANDT13 BANDT14 IVTOI HOLD PH_EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CK VDD VSS
+ params: fbase=1.5e9 fstep=0.347e9 kvco=3e9
bband band 0 V = (v(BANDT0)>0.35) + (v(BANDT1)>0.35) + (v(BANDT2)>0.35) + (v(BANDT3)>0.35) + (v(BANDT4)>0.35)
+ + (v(BANDT5)>0.35) + (v(BANDT6)>0.35) + (v(BANDT7)>0.35) + (v(BANDT8)>0.35) + (v(BANDT9)>0.35)
+ + (v(BANDT10)>0.35) + (v(BANDT11)>0.35) + (v(BANDT12)>0.35) + (v(BANDT13)>0.35) + (v(BANDT14)>0.35)
bfreq freq 0 V = (fbase + fstep*v(band) + kvco*(v(VTUNE)-v(VMID)))*1e-9
cx x 0 1n
cy y 0 1n
bx 0 x I = 1n*(-6.2831853e9*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y I = 1n*(6.2831853e9*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
ikick 0 x PULSE(0 1n 0 10p 10p 80p 1)
bck CK VSS V = v(VDD)*(0.5 + 0.5*tanh(40*v(x)))
bph0 PH0 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*v(x)))
bph1 PH1 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*(0.7071*v(x) - 0.7071*v(y))))
bph2 PH2 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(-40*v(y)))
bph3 PH3 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*(-0.7071*v(x) - 0.7071*v(y))))
bph4 PH4 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(-40*v(x)))
bph5 PH5 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*(-0.7071*v(x) + 0.7071*v(y))))
bph6 PH6 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*v(y)))
bph7 PH7 VSS V = v(VDD)*(v(PH_EN)>0.35)*(0.5 + 0.5*tanh(40*(0.7071*v(x) + 0.7071*v(y))))
.ends ring

* divider: digital counter between bridges, N set by parameter
.subckt divider CLK P0 P1 P2 S0 S1 S2 RST FB VDD VSS params: n=16
aadc [CLK] [dclk] adc
adiv dclk dfb fdiv
adac [dfb] [FB] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model fdiv d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends divider

* phase detector: two edge flip-flops cleared together
.subckt pfd REF FB RST UP UPB DN DNB VDD VSS
aref [REF FB RST] [dref dfb drst] adc
apu hi pullup
apd zero pulldown
aup hi dref zero rclr uq uqb dff
adn hi dfb zero rclr dq dqb dff
aand [uq dq] both and
adel both late buf
aor [late drst] rclr or
adac [uq uqb dq dqb] [UP UPB DN DNB] dac
.model pullup d_pullup(load=0)
.model pulldown d_pulldown(load=0)
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=5e-12 fall_delay=5e-12)
.model and d_and(rise_delay=5e-12 fall_delay=5e-12)
.model buf d_buffer(rise_delay=30e-12 fall_delay=5e-12)
.model or d_or(rise_delay=5e-12 fall_delay=5e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends pfd

* pump: ideal currents of code x 1.5 uA
.subckt charge_pump UP UPB DN DNB EN ICP0 ICP1 ICP2 ICP3 ICP4 IPUMP IOTA VCTRL VDD VSS
bcode code 0 V = (v(ICP0)>0.35) + 2*(v(ICP1)>0.35) + 4*(v(ICP2)>0.35) + 8*(v(ICP3)>0.35) + 16*(v(ICP4)>0.35)
bpump VSS VCTRL I = 1.5e-6*v(code)*(v(EN)>0.35)*((v(UP)>0.35) - (v(DN)>0.35))
.ends charge_pump

* filter as planned, without the hold gate
.subckt loop_filter VCTRL VTUNE HOLD VDD VSS
r1 VCTRL n1 {10k*rscale}
c1 n1 VSS {10p*cscale}
c2 VCTRL VSS {0.25p*cscale}
r3 VCTRL VTUNE {3k*rscale}
c3 VTUNE VSS {0.3p*cscale}
.ends loop_filter

* supply midpoint only
.subckt bias VDD VSS IPUMP IVTOI IOTA VMID
bmid VMID VSS V = v(VDD)/2
rpump IPUMP VSS 1meg
rvtoi IVTOI VSS 1meg
rota IOTA VSS 1meg
rload VDD VSS 10k
.ends bias

.subckt ref_buffer REFCLK REF VDD VSS
bref REF VSS V = v(VDD)*(0.5 + 0.5*tanh(40*(v(REFCLK) - v(VDD)/2)))
.ends ref_buffer

.subckt inverter IN OUT VDD VSS
binv OUT VSS V = v(VDD)*(0.5 - 0.5*tanh(40*(v(IN) - v(VDD)/2)))
.ends inverter
