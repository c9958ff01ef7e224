* ==============================================================================
* post_tspc_kit.spice                Stand-in for the kit standard cells
* ==============================================================================

.SUBCKT kit_inv Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos W=1.0u L=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
.ENDS
