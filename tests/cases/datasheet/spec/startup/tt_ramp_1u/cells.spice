* The cells of bench startup
* bias_gen
.subckt bias_gen IB_OTA IB_CMFB IB_SLICE IB_UND IB_KEY BIAS_GOOD VDD VSS
.ends
