remtap preamp transconductance over input common mode

.csparam vhalf={vdd/2}

* supplies and bias
vdd avdd 0 {vdd}
vcore dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias

* vin and the mid-scale tap through their source resistance
vcm cm 0 1.65
vpos vin_src cm 0.5m
vneg cm tap_src 0.5m
rvin vin_src inp 200
rtap tap_src inn 2k

* preamp loaded by its latch in precharge
xpre avdd 0 inp inn outp outn vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_preamp
vclk clka 0 0
xlatch avdd 0 dvdd 0 clka outp outn q remtap_latch

* the 0 V source reads the differential current and leaves the common mode free
vshort outp outn 0

* copies of the main tail devices at the same terminal voltages give Vdsat
* sizes follow MN1S, MN1C, MP1S and MP1C in remtap_preamp and must be kept equal to them
enss rns_d 0 xpre.mid_n1 0 1
xrns rns_d vbn 0 0 sg13_hv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
encd rnc_d 0 xpre.tail_n1 0 1
encs rnc_s 0 xpre.mid_n1 0 1
xrnc rnc_d vbnc rnc_s 0 sg13_hv_nmos w=12u l=0.5u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
epsd rps_d 0 xpre.mid_p1 0 1
xrps rps_d vbp avdd avdd sg13_hv_pmos w=12u l=2u ng=5 as=2.64p ad=2.64p ps=16.6u pd=16.6u
epcd rpc_d 0 xpre.tail_p1 0 1
epcs rpc_s 0 xpre.mid_p1 0 1
xrpc rpc_d vbpc rpc_s avdd sg13_hv_pmos w=27.5u l=0.5u ng=5 as=6.05p ad=6.05p ps=35.2u pd=35.2u

.control
set num_threads=1
save i(vshort) v(outp) v(avdd) xpre.tail_n1 xpre.mid_n1 xpre.tail_p1 xpre.mid_p1
save @n.xrns.nsg13_hv_nmos[vdss] @n.xrnc.nsg13_hv_nmos[vdss]
save @n.xrps.nsg13_hv_pmos[vdss] @n.xrpc.nsg13_hv_pmos[vdss]

* plus and minus 1 mV of vin minus tap
dc vcm 0.2 2.8 0.01
alter vpos dc=-0.5m
alter vneg dc=-0.5m
dc vcm 0.2 2.8 0.01

let gm = (dc1.i(vshort) - dc2.i(vshort))/2m
let vocm = (dc1.v(outp) + dc2.v(outp))/2
wrdata gm_sweep.txt gm vocm

* tail saturation margins, Vds from node voltages less the copies' Vdsat
setplot dc1
let margin_nsource = v(xpre.mid_n1) - @n.xrns.nsg13_hv_nmos[vdss]
let margin_ncascode = v(xpre.tail_n1) - v(xpre.mid_n1) - @n.xrnc.nsg13_hv_nmos[vdss]
let margin_psource = v(avdd) - v(xpre.mid_p1) - @n.xrps.nsg13_hv_pmos[vdss]
let margin_pcascode = v(xpre.mid_p1) - v(xpre.tail_p1) - @n.xrpc.nsg13_hv_pmos[vdss]
let margin_n = (margin_nsource + margin_ncascode - abs(margin_nsource - margin_ncascode))/2
let margin_p = (margin_psource + margin_pcascode - abs(margin_psource - margin_pcascode))/2
let margin_all = (margin_n + margin_p - abs(margin_n - margin_p))/2

* worst of the four at avdd/2, where both main pairs must be fully on
meas dc tail_margin_mid find margin_all at=$&vhalf
echo "tail_margin_v = $&tail_margin_mid"
meas dc m_nsource find margin_nsource at=$&vhalf
meas dc m_ncascode find margin_ncascode at=$&vhalf
meas dc m_psource find margin_psource at=$&vhalf
meas dc m_pcascode find margin_pcascode at=$&vhalf

* common-mode window of each main pair, where its tail is saturated
meas dc n_window_low when margin_n=0 rise=1
meas dc p_window_high when margin_p=0 fall=last
let overlap = p_window_high - n_window_low
echo "window_overlap_v = $&overlap"
.endc

.end
