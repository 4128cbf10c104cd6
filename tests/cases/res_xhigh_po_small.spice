* Cut-down stand-in for the kit's poly resistor models and their fixed-width subcircuits

.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {sw_rs_high*l/w}
rbody r0 r1 reshigh r = {rbody*(1+0.01*abs(v(r0,r1)))}
.model reshigh r tc1 = -1e-3 tc2 = 1e-6 tnom = 25
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
+ 
.param  leff = {l-0.06}
+ weff = {w-0.05}
* Voltage coefficient
+ bp2 = -0.12 ;  curvature
+ rhead = {190/(weff+1.4)}
+ rbody = {sw_rs_xhigh*leff/weff}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
xc0 r0 sub cap_stand_in w = {weff} l = {l+2} m = 0.5

rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(abs(v(t1,t2))/leff)**2))*
* substrate term
+ (1.2+0.04*tanh(0.01*v(sub,r1))) / 1.2 }

.model resbody r tc1 = {-1.5e-3-4e-7*sw_rs_xhigh}
+ tc2 = 3.1e-6 tnom = 27

.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_high_po_0p35

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35

.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p69

.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.41 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p41

.subckt sky130_fd_pr__res_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=2.85 mult=mult
.ends sky130_fd_pr__res_xhigh_po_2p85

.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
.ends sky130_fd_pr__res_xhigh_po_5p73
