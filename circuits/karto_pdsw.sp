* karto_pdsw.sp
* ------------------------------------------------------------------------------
* karto_pdsw.sp    power-down switch of one switchable unit
* ------------------------------------------------------------------------------

.subckt karto_pdsw VDD VSS EN vbt vbn vbp vbpc vbnc vcmfb vbt_l vbn_l vbp_l vbpc_l vbnc_l vcmfb_l

* enable inverters
xi1n enb EN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ logic drive only
xi1p enb EN  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xi2n ent enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p ent enb VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* transmission gates
* The lines sit between 0.25 V and 0.8 V, where a short-channel gate conducts
* through neither device at ss_cold. At L = 0.5 um the thresholds there fall
* to about 0.43 V (NMOS) and 0.55 V (PMOS) with body effect, and the
* mid-rail conductance per width peaks near this length. The PMOS is twice
* as wide to hold the conductance dip near 0.6 V.
xtn0 vbt   ent vbt_l   VSS sg13_lv_nmos w=1u l=0.5u ng=1
xtp0 vbt   enb vbt_l   VDD sg13_lv_pmos w=2u l=0.5u ng=1
xtn1 vbn   ent vbn_l   VSS sg13_lv_nmos w=1u l=0.5u ng=1   $ 17 kOhm worst at ss_cold
xtp1 vbn   enb vbn_l   VDD sg13_lv_pmos w=2u l=0.5u ng=1
xtn2 vbp   ent vbp_l   VSS sg13_lv_nmos w=1u l=0.5u ng=1
xtp2 vbp   enb vbp_l   VDD sg13_lv_pmos w=2u l=0.5u ng=1
xtn3 vbpc  ent vbpc_l  VSS sg13_lv_nmos w=1u l=0.5u ng=1
xtp3 vbpc  enb vbpc_l  VDD sg13_lv_pmos w=2u l=0.5u ng=1
xtn4 vbnc  ent vbnc_l  VSS sg13_lv_nmos w=1u l=0.5u ng=1
xtp4 vbnc  enb vbnc_l  VDD sg13_lv_pmos w=2u l=0.5u ng=1
xtn5 vcmfb ent vcmfb_l VSS sg13_lv_nmos w=2u l=0.5u ng=2   $ 8.4 kOhm, pole near 300 MHz into 60 fF
xtp5 vcmfb enb vcmfb_l VDD sg13_lv_pmos w=4u l=0.5u ng=2

* parking devices
xpd0 vbt_l   enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xpd1 vbn_l   enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1   $ long for low leakage when on
xpd4 vbnc_l  enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xpd5 vcmfb_l enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xpu2 vbp_l   ent VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xpu3 vbpc_l  ent VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* share of the vcmfb load, off with the parked lines
xsn  sn      vbn_l   VSS VSS sg13_lv_nmos w=1.5u l=3u ng=1
xsk  sg      vbnc_l  sn  VSS sg13_lv_nmos w=1.5u l=2u ng=1
xsp  sg      sg      VDD VDD sg13_lv_pmos w=2u   l=2u ng=1
xsc  vcmfb_l sg      VDD VDD sg13_lv_pmos w=2u   l=2u ng=1
xsd  vcmfb_l vcmfb_l VSS VSS sg13_lv_nmos w=1.5u l=3u ng=1

.ends karto_pdsw
