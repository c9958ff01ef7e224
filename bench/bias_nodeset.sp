* ==============================================================================
* bias_nodeset.sp                  Running state of the bias core, as a nodeset
* ==============================================================================
* Without it the bias core's operating point fails at ss, -40 C and 1.14 V,
* by gmin and by source stepping, and ngspice's transient fallback ends with
* the core's HBT nodes at NaN. The PMOS gates follow vdd, the HBT nodes lie
* between the running states of every corner and crossing (nb 0.53 to
* 0.76 V, vdd - pb 0.36 to 0.51 V), and the outputs sit near a consumer's
* diode. Each operating point still solves from here to its own state.

.nodeset v(xbias.nb)=0.65 v(xbias.pb)={vdd-0.45} v(xbias.pt)={vdd-0.45}
.nodeset v(xbias.ns)=0.058 v(xbias.nt)=0.057 v(xbias.sy)={vdd-0.05}
.nodeset v(ib_pump)=0.5 v(ib_v2i)=0.5 v(ib_ref)=0.5 v(ib_div1)=0.5
.nodeset v(ib_div2)=0.5 v(ib_buf)=0.5 v(ib_tap)=0.5
