* ==============================================================================
* unknown_device.sp                Area case, a kit cell with no size
* ==============================================================================

.subckt bad a vss
Xq a vss vss vss npn13G2V
.ends bad
