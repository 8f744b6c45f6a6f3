* The cells of bench ota_dc
* ifm_ota, extracted by Magic
.subckt ifm_ota VDD VSS INP INN OUT IPED IDLY IBIAS FAST
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
* ifm_delay
.subckt ifm_delay VDD VSS IN OUT IDLY
.ends
