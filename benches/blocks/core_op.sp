* clamp core operating point, supply current and saturation headroom in three states
* expects: d_error_mv cm_error_mv idd_ota_ua idd_cmfb_ua outp_white_v outp_step_v oap_step_v headroom_tip_v headroom_white_v headroom_step_v saturation_tip_v saturation_white_v saturation_step_v

.include build/corners/tt.spice
.include build/netlist/coupling_cap.spice
.include build/netlist/clamp_switch.spice
.include build/netlist/clamp_ota.spice
.include build/netlist/clamp_cmfb.spice
.include build/netlist/chroma_filter.spice
.include build/netlist/bias_gen.spice
.options num_threads=1

vsupply vsup 0 {vdd}
rsupply vsup VDD 1
vss VSS 0 0

* separate supply feeds to split the current by cell
vdd_ota VDD VDDOTA 0
vdd_cmfb VDD VDDCMFB 0

vtp_src vtp_src 0 0.85
rtp vtp_src VTP 1k
vtn_src vtn_src 0 1.35
rtn vtn_src VTN 1k
vcm_src vcm_src 0 1.1
rcm vcm_src VCM 1k

* the bias of the IP, its unused outputs left open
xbias IBOTA IBCMFB ib_slice ib_und ib_key bias_good VDD VSS bias_gen

* key closed on the tip, open from 3 us, closed again at 8 us, through two inverters of kit devices
vkeyin keyin 0 pwl(0 {vdd} 3u {vdd} 3.005u 0 8u 0 8.005u {vdd})
xkeybp KEYB keyin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeybn KEYB keyin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xkeyp KEY KEYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xkeyn KEY KEYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* auto-zero phases held low, each through two inverters of kit devices
vazin azin 0 0
xazbp AZB azin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazbn AZB azin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazp AZ AZB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazn AZ AZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vaziin aziin 0 0
xazibp AZIB aziin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazibn AZIB aziin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xazip AZI AZIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xazin AZI AZIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* CVBS from the sync tip to peak white at 3.5 us, then a 0.5 V step at 7 us
vcvbs cvbs_src 0 pwl(0 0.3 3.5u 0.3 3.7u 1.3 7u 1.3 7.2u 1.8)
rcvbs cvbs_src CVBS 75
vgsense gsense_src 0 0.3
rgsense gsense_src GSENSE 75
cadcp OUTP 0 2p
cadcn OUTN 0 2p
xfilter OUTP OUTN FP FN VSS chroma_filter

xcap CVBS GSENSE OUTP OUTN VSS coupling_cap
xswitch OUTP OUTN OAP OAN KEY KEYB VDD VSS clamp_switch
xota OAP OAN OAP OAN VTP VTN CMC AZ AZB AZI AZIB IBOTA VDDOTA VSS clamp_ota
xcmfb OAP OAN VCM CMC IBCMFB VDDCMFB VSS clamp_cmfb

* the hold capacitors start on the references, so no correction is stored
.ic v(xota.CAZP)=0.85 v(xota.CAZN)=1.35

* nets and devices that the figures need, the devices being those that must stay saturated
.save v(OUTP) v(OUTN) v(OAP) v(OAN) i(vdd_ota) i(vdd_cmfb)
.save @m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 5n 8.2u

let d_err = 1000*(v(OUTP)-v(OUTN)+0.5)
let cm_err = 1000*((v(OUTP)+v(OUTN))/2-1.1)
meas tran d_error_mv find d_err at=2.5u
meas tran cm_error_mv find cm_err at=2.5u
let iota = 1e6*i(vdd_ota)
let icmfb = 1e6*i(vdd_cmfb)
meas tran idd_ota_ua find iota at=2.5u
meas tran idd_cmfb_ua find icmfb at=2.5u
meas tran outp_white_v find v(OUTP) at=6.5u
meas tran outp_step_v find v(OUTP) at=7.99u

* saturation margin, vds less vdsat, of each device
let m_ota_mta = abs(@m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mta = abs(@m.xota.xmta.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mtb = abs(@m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mtb = abs(@m.xota.xmtb.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_ma1 = abs(@m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_ma1 = abs(@m.xota.xma1.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_ma2 = abs(@m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_ma2 = abs(@m.xota.xma2.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mb1 = abs(@m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mb1 = abs(@m.xota.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mb2 = abs(@m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mb2 = abs(@m.xota.xmb2.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mtxp = abs(@m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mtxp = abs(@m.xota.xmtxp.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mtxn = abs(@m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mtxn = abs(@m.xota.xmtxn.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mxp1 = abs(@m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mxp1 = abs(@m.xota.xmxp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mxp2 = abs(@m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mxp2 = abs(@m.xota.xmxp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mxn1 = abs(@m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mxn1 = abs(@m.xota.xmxn1.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mxn2 = abs(@m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mxn2 = abs(@m.xota.xmxn2.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mup = abs(@m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mup = abs(@m.xota.xmup.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mun = abs(@m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mun = abs(@m.xota.xmun.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mkp = abs(@m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mkp = abs(@m.xota.xmkp.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mkn = abs(@m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_ota_mkn = abs(@m.xota.xmkn.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_ota_mcp = abs(@m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let i_ota_mcp = abs(@m.xota.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id])
let m_ota_mcn = abs(@m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let i_ota_mcn = abs(@m.xota.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id])
let m_ota_msp = abs(@m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let i_ota_msp = abs(@m.xota.xmsp.msky130_fd_pr__nfet_g5v0d10v5[id])
let m_ota_msn = abs(@m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let i_ota_msn = abs(@m.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id])
let m_cmfb_mt = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_cmfb_mt = abs(@m.xcmfb.xmt.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_cmfb_m1 = abs(@m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_cmfb_m1 = abs(@m.xcmfb.xm1.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_cmfb_m2 = abs(@m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_cmfb_m2 = abs(@m.xcmfb.xm2.msky130_fd_pr__pfet_g5v0d10v5[id])
let m_cmfb_md2 = abs(@m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let i_cmfb_md2 = abs(@m.xcmfb.xmd2.msky130_fd_pr__nfet_g5v0d10v5[id])

* smallest margin of the devices that conduct at least a tenth of their current on the tip,
* read from a 5 ns grid with the key closed on the tip at 2.5 us, with the key open at peak white
* at 6.5 us, and where OAP peaks in the 200 ns after the key closes on the stepped pair at 8 us
* in the last state a device that carries more than 1.5 times its tip current is slewing the pair
* for the loops, which needs no saturation, so it is left out there
linearize v(OAP) m_ota_mta i_ota_mta m_ota_mtb i_ota_mtb m_ota_ma1 i_ota_ma1 m_ota_ma2 i_ota_ma2 m_ota_mb1 i_ota_mb1 m_ota_mb2 i_ota_mb2 m_ota_mtxp i_ota_mtxp m_ota_mtxn i_ota_mtxn m_ota_mxp1 i_ota_mxp1 m_ota_mxp2 i_ota_mxp2 m_ota_mxn1 i_ota_mxn1 m_ota_mxn2 i_ota_mxn2 m_ota_mup i_ota_mup m_ota_mun i_ota_mun m_ota_mkp i_ota_mkp m_ota_mkn i_ota_mkn m_ota_mcp i_ota_mcp m_ota_mcn i_ota_mcn m_ota_msp i_ota_msp m_ota_msn i_ota_msn m_cmfb_mt i_cmfb_mt m_cmfb_m1 i_cmfb_m1 m_cmfb_m2 i_cmfb_m2 m_cmfb_md2 i_cmfb_md2
let oap = v(OAP)
let peak = 1600
let j = 1600
while j < 1640
  if oap[j] > oap[peak]
    let peak = j
  end
  let j = j + 1
end
let oap_step = oap[peak]
set fig = "$&oap_step"
echo "oap_step_v = $fig"

let worst = 10
set worst_device = none
foreach dev ota_mta ota_mtb ota_ma1 ota_ma2 ota_mb1 ota_mb2 ota_mtxp ota_mtxn ota_mxp1 ota_mxp2 ota_mxn1 ota_mxn2 ota_mup ota_mun ota_mkp ota_mkn ota_mcp ota_mcn ota_msp ota_msn cmfb_mt cmfb_m1 cmfb_m2 cmfb_md2
  let margin = m_$dev
  let current = i_$dev
  if current[500] > 0.1*current[500]
    if margin[500] < worst
      let worst = margin[500]
      set worst_device = $dev
    end
  end
end
set fig = "$&worst"
echo "headroom_tip_v = $fig"
echo "* headroom_tip_v set by $worst_device"

let worst = 10
set worst_device = none
foreach dev ota_mta ota_mtb ota_ma1 ota_ma2 ota_mb1 ota_mb2 ota_mtxp ota_mtxn ota_mxp1 ota_mxp2 ota_mxn1 ota_mxn2 ota_mup ota_mun ota_mkp ota_mkn ota_mcp ota_mcn ota_msp ota_msn cmfb_mt cmfb_m1 cmfb_m2 cmfb_md2
  let margin = m_$dev
  let current = i_$dev
  if current[1300] > 0.1*current[500]
    if margin[1300] < worst
      let worst = margin[1300]
      set worst_device = $dev
    end
  end
end
set fig = "$&worst"
echo "headroom_white_v = $fig"
echo "* headroom_white_v set by $worst_device"

let worst = 10
set worst_device = none
foreach dev ota_mta ota_mtb ota_ma1 ota_ma2 ota_mb1 ota_mb2 ota_mtxp ota_mtxn ota_mxp1 ota_mxp2 ota_mxn1 ota_mxn2 ota_mup ota_mun ota_mkp ota_mkn ota_mcp ota_mcn ota_msp ota_msn cmfb_mt cmfb_m1 cmfb_m2 cmfb_md2
  let margin = m_$dev
  let current = i_$dev
  if current[peak] > 0.1*current[500]
    if current[peak] < 1.5*current[500]
      if margin[peak] < worst
        let worst = margin[peak]
        set worst_device = $dev
      end
    end
  end
end
set fig = "$&worst"
echo "headroom_step_v = $fig"
echo "* headroom_step_v set by $worst_device"
* the sinks, the cascodes and the top sources in the same three states, none of them left out
let worst = 10
set worst_device = none
foreach dev ota_msp ota_msn ota_mcp ota_mcn ota_mkp ota_mkn ota_mup ota_mun
  let margin = m_$dev
  if margin[500] < worst
    let worst = margin[500]
    set worst_device = $dev
  end
end
set fig = "$&worst"
echo "saturation_tip_v = $fig"
echo "* saturation_tip_v set by $worst_device"

let worst = 10
set worst_device = none
foreach dev ota_msp ota_msn ota_mcp ota_mcn ota_mkp ota_mkn ota_mup ota_mun
  let margin = m_$dev
  if margin[1300] < worst
    let worst = margin[1300]
    set worst_device = $dev
  end
end
set fig = "$&worst"
echo "saturation_white_v = $fig"
echo "* saturation_white_v set by $worst_device"

let worst = 10
set worst_device = none
foreach dev ota_msp ota_msn ota_mcp ota_mcn ota_mkp ota_mkn ota_mup ota_mun
  let margin = m_$dev
  if margin[peak] < worst
    let worst = margin[peak]
    set worst_device = $dev
  end
end
set fig = "$&worst"
echo "saturation_step_v = $fig"
echo "* saturation_step_v set by $worst_device"
.endc
.end
