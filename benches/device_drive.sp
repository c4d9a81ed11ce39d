* On current at ss and 125 C of 1 um wide devices with the gate at 1.08 V and the drain at 0.6 V
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2: ngspice -b device_drive.sp
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
.param vd=0.6 vg=1.08

vdln dln 0 {vd}
vgln gln 0 {vg}
xln dln gln 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vdlp dlp 0 {-vd}
vglp glp 0 {-vg}
xlp dlp glp 0 0 sg13_lv_pmos w=1u l=0.25u ng=1
vdhn dhn 0 {vd}
vghn ghn 0 {vg}
xhn dhn ghn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
vdhp dhp 0 {-vd}
vghp ghp 0 {-vg}
xhp dhp ghp 0 0 sg13_hv_pmos w=1u l=0.4u ng=1

.control
set num_threads=1
op
let lv_n = -i(vdln) * 1e6
let lv_p = i(vdlp) * 1e6
let hv_n = -i(vdhn) * 1e6
let hv_p = i(vdhp) * 1e6
echo "on, gate at 1.08 V (uA/um): lv_n $&lv_n lv_p $&lv_p hv_n $&hv_n hv_p $&hv_p"
.endc
.end
