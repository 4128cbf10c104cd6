.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
+ swx_vth = {0.01*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Msky130_fd_pr__nfet_01v8_lvt  d g s b ncase_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}
+ delvto = {swx_vth}


.model ncase_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ toxe = 4.148E-9 vth0 = 0.36

.model ncase_model.2 nmos
+ level = 54 lmin = 4.95e-07 lmax = 2E-6 wmin = 4.2E-7
* guard band on lmin, as in the kit's high-voltage bins
+ wmax = 1E-6 version = 4.5
+ toxe = 4.148E-9 vth0 = 0.34

.model ncase_model.3 nmos
+ level = 54 lmin=1.5E-7 lmax=2E-6 wmin=1E-6
+ wmax=5.0005e-06 version = 4.5
+ toxe = 4.148E-9 vth0 = 0.35
.ends sky130_fd_pr__nfet_01v8_lvt


.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0

Msky130_fd_pr__pfet_01v8_lvt  d g s b pcase_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}


.model pcase_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 3E-6 version = 4.5

.model pcase_model.2 pmos
+ level = 54 lmin = 1E-6 lmax = 4.0000000000000003E-6 wmin = 4.2E-7
+ wmax = 3E-6 version = 4.5
.ends sky130_fd_pr__pfet_01v8_lvt


* Wide bins, for a device outside the run

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8  d g s b nother_model l = {l} w = {w}

.model nother_model.1 nmos
+ level = 54 lmin = 1E-8 lmax = 1E-4 wmin = 1E-8
+ wmax = 1E-2 version = 4.5
.ends sky130_fd_pr__nfet_01v8
