* clamp core, coupling capacitors to the keyed ota and cmfb

.subckt clamp_core CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IB_OTA IB_CMFB VDD VSS
xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IB_OTA VDD VSS clamp_ota
xcmfb OAP OAN VCM CMC IB_CMFB VDD VSS clamp_cmfb
.ends clamp_core
