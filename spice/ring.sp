* Durix ring oscillator

.subckt ring VTUNE VMID BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14
+ IVTOI HOLD PH_EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CK VDD VSS

* V-to-I
xvtoi VTUNE VMID BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14
+ IVTOI HOLD vbp vbn VDD VSS vtoi

* stages, crossed at the closure
* Node nk lags n(k-1) by one stage delay, so PHk comes from nk.
xstage1 n0 n4 n5 n1 vbp vbn VDD VSS ring_stage
xstage2 n5 n1 n2 n6 vbp vbn VDD VSS ring_stage
xstage3 n2 n6 n7 n3 vbp vbn VDD VSS ring_stage
xstage4 n7 n3 n4 n0 vbp vbn VDD VSS ring_stage

* band banks
xbank0 n0 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank1 n1 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank2 n2 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank3 n3 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank4 n4 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank5 n5 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank6 n6 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank
xbank7 n7 BANDT0 BANDT1 BANDT2 BANDT3 BANDT4 BANDT5 BANDT6 BANDT7 BANDT8 BANDT9 BANDT10 BANDT11 BANDT12 BANDT13 BANDT14 VDD VSS band_bank

* taps, n0 clocks the divider
xtap0 n0 CK VDD VSS tap_buffer
xtap1 n1 tap1 VDD VSS tap_buffer
xtap2 n2 tap2 VDD VSS tap_buffer
xtap3 n3 tap3 VDD VSS tap_buffer
xtap4 n4 tap4 VDD VSS tap_buffer
xtap5 n5 tap5 VDD VSS tap_buffer
xtap6 n6 tap6 VDD VSS tap_buffer
xtap7 n7 tap7 VDD VSS tap_buffer

* dummy clock loads, one prescaler input each
* Each output drives 1 fF, the next stage's gate: with only its wire load, Newton ran it to NaN at 2 and 5 ps.
nloadp1 load1 tap1 VDD VDD pmos_lvt l=20n nfin=2
nloadn1 load1 tap1 VSS VSS nmos_lvt l=20n nfin=2
cload1 load1 VSS {1f*cscale}
nloadp2 load2 tap2 VDD VDD pmos_lvt l=20n nfin=2
nloadn2 load2 tap2 VSS VSS nmos_lvt l=20n nfin=2
cload2 load2 VSS {1f*cscale}
nloadp3 load3 tap3 VDD VDD pmos_lvt l=20n nfin=2
nloadn3 load3 tap3 VSS VSS nmos_lvt l=20n nfin=2
cload3 load3 VSS {1f*cscale}
nloadp4 load4 tap4 VDD VDD pmos_lvt l=20n nfin=2
nloadn4 load4 tap4 VSS VSS nmos_lvt l=20n nfin=2
cload4 load4 VSS {1f*cscale}
nloadp5 load5 tap5 VDD VDD pmos_lvt l=20n nfin=2
nloadn5 load5 tap5 VSS VSS nmos_lvt l=20n nfin=2
cload5 load5 VSS {1f*cscale}
nloadp6 load6 tap6 VDD VDD pmos_lvt l=20n nfin=2
nloadn6 load6 tap6 VSS VSS nmos_lvt l=20n nfin=2
cload6 load6 VSS {1f*cscale}
nloadp7 load7 tap7 VDD VDD pmos_lvt l=20n nfin=2
nloadn7 load7 tap7 VSS VSS nmos_lvt l=20n nfin=2
cload7 load7 VSS {1f*cscale}

* phase buffers
xph0 n0 PH_EN PH0 VDD VSS phase_buffer
xph1 n1 PH_EN PH1 VDD VSS phase_buffer
xph2 n2 PH_EN PH2 VDD VSS phase_buffer
xph3 n3 PH_EN PH3 VDD VSS phase_buffer
xph4 n4 PH_EN PH4 VDD VSS phase_buffer
xph5 n5 PH_EN PH5 VDD VSS phase_buffer
xph6 n6 PH_EN PH6 VDD VSS phase_buffer
xph7 n7 PH_EN PH7 VDD VSS phase_buffer

* wire loads
cwire_vbp vbp VSS {wire}
cwire_vbn vbn VSS {wire}
cwire_n0 n0 VSS {wire}
cwire_n1 n1 VSS {wire}
cwire_n2 n2 VSS {wire}
cwire_n3 n3 VSS {wire}
cwire_n4 n4 VSS {wire}
cwire_n5 n5 VSS {wire}
cwire_n6 n6 VSS {wire}
cwire_n7 n7 VSS {wire}
cwire_tap1 tap1 VSS {wire}
cwire_tap2 tap2 VSS {wire}
cwire_tap3 tap3 VSS {wire}
cwire_tap4 tap4 VSS {wire}
cwire_tap5 tap5 VSS {wire}
cwire_tap6 tap6 VSS {wire}
cwire_tap7 tap7 VSS {wire}
cwire_load1 load1 VSS {wire}
cwire_load2 load2 VSS {wire}
cwire_load3 load3 VSS {wire}
cwire_load4 load4 VSS {wire}
cwire_load5 load5 VSS {wire}
cwire_load6 load6 VSS {wire}
cwire_load7 load7 VSS {wire}
.ends ring
