* Durix analog top

.subckt durix_pll VDD VSS REFCLK PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB LATE P0 P1 P2 S0 S1 S2
+ BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14
+ ICP0 ICP1 ICP2 ICP3 ICP4 PUMP_EN HOLD PH_EN DIV_RST

* bias and reference
xbias VDD VSS ipump ivtoi iota vmid bias
xref REFCLK ref VDD VSS ref_buffer

* phase detector, cleared while the pump is off
xrst PUMP_EN pfd_rst VDD VSS inverter
xpfd ref FB pfd_rst up upb dn dnb VDD VSS pfd

* phase errors past the lock window
xlate ref up dn LATE VDD VSS late_sampler

* pump and filter
xcp up upb dn dnb PUMP_EN ICP0 ICP1 ICP2 ICP3 ICP4 ipump iota vctrl VDD VSS charge_pump
xlf vctrl vtune HOLD VDD VSS loop_filter

* oscillator and phases
xring vtune vmid BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 ivtoi HOLD PH_EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 ck VDD VSS ring

* feedback divider
xdiv ck P0 P1 P2 S0 S1 S2 DIV_RST FB VDD VSS divider

* wire loads
cw_ipump ipump VSS {wire}
cw_ivtoi ivtoi VSS {wire}
cw_iota iota VSS {wire}
cw_vmid vmid VSS {wire}
cw_ref ref VSS {wire}
cw_pfd_rst pfd_rst VSS {wire}
cw_up up VSS {wire}
cw_upb upb VSS {wire}
cw_dn dn VSS {wire}
cw_dnb dnb VSS {wire}
cw_vctrl vctrl VSS {wire}
cw_vtune vtune VSS {wire}
cw_ck ck VSS {wire}
.ends durix_pll
