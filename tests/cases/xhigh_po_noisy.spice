* xhigh poly resistor with thermal noise and temperature coefficient

* ngspice runs the PDK's voltage-dependent res_xhigh_po body as a behavioural resistor,
* with no thermal noise and no tc1/tc2. This copy drops the small voltage coefficients,
* so that the body is a plain resistor, and keeps the PDK's geometry, corner and heads.

.subckt xhigh_po_noisy r0 r1 sub mult=1 w=1 l=1
.param leff={l-0.0592} weff={w-0.056+2*sw_polycd}
+ wbody={weff-0.0672*max(0.69-w,0)}
+ rhead0={188.2/(wbody+1.41)}
+ rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/wbody}
+ rhead={rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody={rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

* head, body and head in series
rend1 r0 t1 polyhead r={rhead}
rbody t1 t2 polybody r={rbody}
rend2 t2 r1 polyhead r={rhead}

* poly to substrate over field oxide, half at each end
* (the model is pure area, so half the length gives half the capacitance)
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w={weff} l={(l+2.08)/2}
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w={weff} l={(l+2.08)/2}

.model polybody r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
.model polyhead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
.ends xhigh_po_noisy

* fixed-width form, as extracted from the layout
.subckt xhigh_po_noisy_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub xhigh_po_noisy l=l w=0.35 mult=mult
.ends xhigh_po_noisy_0p35
