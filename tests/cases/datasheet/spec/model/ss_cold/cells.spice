* The cells of bench model
* clamp_ota, extracted by Magic
.subckt clamp_ota OAP OAN INP INN VTP VTN CMC IBIAS VDD VSS
.ends
* clamp_cmfb, extracted by Magic
.subckt clamp_cmfb OAP OAN VCM CMC IBIAS VDD VSS
.ends
* bias_gen
.subckt bias_gen IB_OTA IB_CMFB IB_SLICE IB_UND IB_KEY BIAS_GOOD VDD VSS
.ends
