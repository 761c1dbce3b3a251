remtap preamp transconductance over input common mode

.csparam vhalf={vdd/2}

* A 1 Tohm shunt on every node lets the operating point converge where gmin
* stepping found an inner node of an extracted load resistor singular, as in
* the offset bench.
.option rshunt=1e12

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

* Copies of the preamp's devices at the same terminal voltages give each
* device's Vds, Vdsat and current, because the extracted preamp's devices are
* renumbered. Their sizes must be kept equal to remtap_preamp's.
.subckt ncopy d g s w=1u l=1u ng=1
edrain dc 0 d 0 1
esource sc 0 s 0 1
xdevice dc g sc 0 sg13_hv_nmos w={w} l={l} ng={ng}
.ends
.subckt pcopy d g s b w=1u l=1u ng=1
edrain dc 0 d 0 1
esource sc 0 s 0 1
xdevice dc g sc b sg13_hv_pmos w={w} l={l} ng={ng}
.ends

* folds
xMNFP xpre.low_p vbnf xpre.deg_p ncopy w=22.5u l=2u ng=9
xMNFN xpre.low_n vbnf xpre.deg_n ncopy w=22.5u l=2u ng=9
xMNCP xpre.return_p vbnfc xpre.low_p ncopy w=12u l=0.5u ng=5
xMNCN xpre.return_n vbnfc xpre.low_n ncopy w=12u l=0.5u ng=5
* mirrors
xMPRP xpre.return_p xpre.return_p avdd avdd pcopy w=1.9u l=0.6u ng=2
xMPMP xpre.fold_p xpre.return_p avdd avdd pcopy w=2u l=0.6u ng=2
xMPRN xpre.return_n xpre.return_n avdd avdd pcopy w=1.9u l=0.6u ng=2
xMPMN xpre.fold_n xpre.return_n avdd avdd pcopy w=2u l=0.6u ng=2
* output cascodes
xMPOP outp vbpf xpre.fold_p avdd pcopy w=4u l=0.4u ng=1
xMPON outn vbpf xpre.fold_n avdd pcopy w=4u l=0.4u ng=1
* tails of the main and third pairs
xMN1S xpre.mid_n1 vbn 0 ncopy w=5u l=2u ng=5
xMN1C xpre.tail_n1 vbnc xpre.mid_n1 ncopy w=12u l=0.5u ng=5
xMN3S xpre.mid_n3 vbn 0 ncopy w=5u l=2u ng=5
xMN3C xpre.tail_n3 vbnc xpre.mid_n3 ncopy w=12u l=0.5u ng=5
xMP1S xpre.mid_p1 vbp avdd avdd pcopy w=12u l=2u ng=5
xMP1C xpre.tail_p1 vbpc xpre.mid_p1 avdd pcopy w=27.5u l=0.5u ng=5
xMP3S xpre.mid_p3 vbp avdd avdd pcopy w=12u l=2u ng=5
xMP3C xpre.tail_p3 vbpc xpre.mid_p3 avdd pcopy w=27.5u l=0.5u ng=5
* input devices, whose currents tell where each pair conducts
xMN1 xpre.drain_n inp xpre.tail_n1 ncopy w=6u l=0.8u ng=2
xMN2 xpre.drain_p inn xpre.tail_n1 ncopy w=6u l=0.8u ng=2
xMN3 xpre.drain_n inp xpre.tail_n3 ncopy w=6u l=0.8u ng=2
xMN4 xpre.drain_p inn xpre.tail_n3 ncopy w=6u l=0.8u ng=2
xMP1 xpre.low_p inp xpre.tail_p1 avdd pcopy w=12u l=0.4u ng=2
xMP2 xpre.low_n inn xpre.tail_p1 avdd pcopy w=12u l=0.4u ng=2
xMP3 xpre.low_p inp xpre.tail_p3 avdd pcopy w=12u l=0.4u ng=2
xMP4 xpre.low_n inn xpre.tail_p3 avdd pcopy w=12u l=0.4u ng=2

.control
set num_threads=1
save i(vshort) v(outp)
foreach device mnfp mnfn mncp mncn mn1s mn1c mn3s mn3c mn1 mn2 mn3 mn4
  save @n.x{$device}.xdevice.nsg13_hv_nmos[vds] @n.x{$device}.xdevice.nsg13_hv_nmos[vdss] @n.x{$device}.xdevice.nsg13_hv_nmos[ids]
end
foreach device mprp mpmp mprn mpmn mpop mpon mp1s mp1c mp3s mp3c mp1 mp2 mp3 mp4
  save @n.x{$device}.xdevice.nsg13_hv_pmos[vds] @n.x{$device}.xdevice.nsg13_hv_pmos[vdss] @n.x{$device}.xdevice.nsg13_hv_pmos[ids]
end

* plus and minus 1 mV of vin minus tap
dc vcm 0.2 2.8 0.01
alter vpos dc=-0.5m
alter vneg dc=-0.5m
dc vcm 0.2 2.8 0.01

* full drive, 0.3 V each way
alter vpos dc=0.15
alter vneg dc=0.15
dc vcm 0.2 2.8 0.01
alter vpos dc=-0.15
alter vneg dc=-0.15
dc vcm 0.2 2.8 0.01

setplot dc2
let gm = (dc1.i(vshort) - dc2.i(vshort))/2m
let vocm = (dc1.v(outp) + dc2.v(outp))/2
wrdata gm_sweep.txt gm vocm

* margins as Vds less Vdsat, currents in uA, for the post
set wr_singlescale
set wr_vecnames
setplot dc1
foreach device mnfp mnfn mncp mncn mn1s mn1c mn3s mn3c mn1 mn2 mn3 mn4
  let margin_{$device} = @n.x{$device}.xdevice.nsg13_hv_nmos[vds] - @n.x{$device}.xdevice.nsg13_hv_nmos[vdss]
  let current_{$device} = 1e6 * abs(@n.x{$device}.xdevice.nsg13_hv_nmos[ids])
end
foreach device mprp mpmp mprn mpmn mpop mpon mp1s mp1c mp3s mp3c mp1 mp2 mp3 mp4
  let margin_{$device} = abs(@n.x{$device}.xdevice.nsg13_hv_pmos[vds]) - abs(@n.x{$device}.xdevice.nsg13_hv_pmos[vdss])
  let current_{$device} = 1e6 * abs(@n.x{$device}.xdevice.nsg13_hv_pmos[ids])
end
wrdata gm_devices.txt margin_mnfp margin_mnfn margin_mncp margin_mncn margin_mprp margin_mpmp margin_mprn margin_mpmn
+ margin_mpop margin_mpon margin_mn1s margin_mn1c margin_mn3s margin_mn3c margin_mp1s margin_mp1c margin_mp3s margin_mp3c
+ current_mn1 current_mn2 current_mn3 current_mn4 current_mp1 current_mp2 current_mp3 current_mp4

* branch and return currents at full drive
foreach sweep dc3 dc4
  setplot $sweep
  let branch_p = 1e6 * abs(@n.xmpop.xdevice.nsg13_hv_pmos[ids])
  let branch_n = 1e6 * abs(@n.xmpon.xdevice.nsg13_hv_pmos[ids])
  let return_p = 1e6 * abs(@n.xmncp.xdevice.nsg13_hv_nmos[ids])
  let return_n = 1e6 * abs(@n.xmncn.xdevice.nsg13_hv_nmos[ids])
  wrdata gm_drive_{$sweep}.txt branch_p branch_n return_p return_n
end
.endc

.end
