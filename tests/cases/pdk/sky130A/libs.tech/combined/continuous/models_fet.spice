* model bins for the kit loader tests
* the lvt nmos has a width gap at short L and other width bins at long L

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
* + delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8/sqrt(l*w*mult)}
Mmain d g s b lvn l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt/sqrt(l*w*mult)}
.model lvn.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6
+ wmin = 4.2E-7 wmax = 1E-6
.model lvn.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 2E-6 wmax = 1E-5
.model lvn.3 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 5E-7 wmax = 5E-6
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
Mmain d g s b lvp l = {l} w = {w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt/sqrt(l*w*mult)}
.model lvp.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-6 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_03v3_nvt d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat/sqrt(l*w*mult)}
Mmain d g s b nat l = {l} w = {w}
+ delvto = {swx_vth}
.model nat.1 nmos
+ level = 54 lmin = 5E-7 lmax = 9E-7 wmin = 4.2E-7 wmax = 1E-5
.ends sky130_fd_pr__nfet_03v3_nvt
