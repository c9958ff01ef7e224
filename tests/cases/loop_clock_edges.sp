Behavioural reference and divider edges
* ==============================================================================
* loop_clock_edges.sp              Edge check of the behavioural clock sources
* ==============================================================================

.include NETLIST/ring.sp
.include NETLIST/dividers.sp
.include NETLIST/clock.sp

Vdd     vdd     0       1.2
Vcc     vcc     0       1.5
Vctrl   vctrl   0       0.57
Vmod0   mod0    0       0
Vmod1   mod1    0       1.2
Vstart  start   0       10n

Xref    start   ref_in  vdd 0 reference_behavioural freq=125e6 tedge=200p
Xring   vctrl   o3p o3n freq vcc 0 ring_behavioural f0=3.5e9 kvco=1.3e9 v0=0.57
Xdiv    freq    mod0 mod1 fb_in vdd 0 dividers_behavioural tedge=200p delay=4n

Cref    ref_in  0       4f
Cfb     fb_in   0       4f

.control
set num_threads=1
tran 2p 30n 0 2p
wrdata edges.txt v(ref_in) v(xref.xedges.edge) v(fb_in)
.endc

.end
