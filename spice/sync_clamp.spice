* sync-tip clamp with sync separation

.subckt sync_clamp VDD VSS CVBS GSENSE OUTP OUTN VTP VTN VCM CSYNC

xbias IB_OTA IB_CMFB IB_SLICE IB_UND IB_KEY BIAS_GOOD VDD VSS bias_gen

xcore CVBS GSENSE OUTP OUTN VTP VTN VCM KEY KEYB AZ AZB AZI AZIB IB_OTA IB_CMFB VDD VSS clamp_core

xfilter OUTP OUTN FP FN VSS chroma_filter
xslicer FP FN VTP VTN SYNC IB_SLICE VDD VSS sync_slicer
xunder FP FN VTP VTN UNDER IB_UND VDD VSS undershoot_detector

xkey SYNC UNDER BIAS_GOOD KEY KEYB AZ AZB AZI AZIB CSYNC IB_KEY VDD VSS key_timing

.ends sync_clamp
