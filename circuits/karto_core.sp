* karto_core.sp
* ------------------------------------------------------------------------------
* karto_core.sp    four units, power-down switches and shared CMFB
* ------------------------------------------------------------------------------

.subckt karto_core VDD VSS INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb_out vcmfb

* always-on unit
xu1  VDD VSS INP INN OUTP OUTN vbt  vbn  vbp  vbpc  vbnc  vcmfb  karto_unit

* switchable units
xs2  VDD VSS EN2 vbt vbn vbp vbpc vbnc vcmfb vbt2 vbn2 vbp2 vbpc2 vbnc2 vcmfb2 karto_pdsw
xu2  VDD VSS INP INN OUTP OUTN vbt2 vbn2 vbp2 vbpc2 vbnc2 vcmfb2 karto_unit
xs3  VDD VSS EN3 vbt vbn vbp vbpc vbnc vcmfb vbt3 vbn3 vbp3 vbpc3 vbnc3 vcmfb3 karto_pdsw
xu3  VDD VSS INP INN OUTP OUTN vbt3 vbn3 vbp3 vbpc3 vbnc3 vcmfb3 karto_unit
xs4  VDD VSS EN4 vbt vbn vbp vbpc vbnc vcmfb vbt4 vbn4 vbp4 vbpc4 vbnc4 vcmfb4 karto_pdsw
xu4  VDD VSS INP INN OUTP OUTN vbt4 vbn4 vbp4 vbpc4 vbnc4 vcmfb4 karto_unit

* common-mode feedback
xcm  VDD VSS OUTP OUTN VCM vbn vbnc vcmfb_out karto_cmfb

* Drawn by layout/karto_core.py; the benches simulate its extraction, so
* this netlist carries no estimated wire loads.

.ends karto_core
