* karto_unit.sp
* ------------------------------------------------------------------------------
* karto_unit.sp    folded-cascode unit amplifier
* ------------------------------------------------------------------------------

.subckt karto_unit VDD VSS INP INN OUTP OUTN vbt vbn vbp vbpc vbnc vcmfb

* input pair and tail
xm0  tail vbt   VSS  VSS sg13_lv_nmos w=32u  l=4u   ng=8   $ 4 Iref, 1 uA/um keeps VDS,sat near 0.12 V, long for the copy in the sink reference
xm1  fa   INP   tail VSS sg13_lv_nmos w=6.4u l=1u   ng=2   $ 2 Iref at gm/Id 17, 6.4 um2 for offset
xm2  fb   INN   tail VSS sg13_lv_nmos w=6.4u l=1u   ng=2

* folding sources and cascodes
xm3  fa   vbp   VDD  VDD sg13_lv_pmos w=48u  l=3u   ng=12  $ 5 Iref, 144 um2 for a small offset share
xm4  fb   vbp   VDD  VDD sg13_lv_pmos w=48u  l=3u   ng=12
xm5  OUTN vbpc  fa   VDD sg13_lv_pmos w=32u  l=0.5u ng=8   $ 3 Iref, wide so the sources keep VDS at ss_hot
xm6  OUTP vbpc  fb   VDD sg13_lv_pmos w=32u  l=0.5u ng=8

* cascoded sinks
xm7  OUTN vbnc  na   VSS sg13_lv_nmos w=16u  l=2u   ng=4   $ 3 Iref, long for output resistance
xm8  OUTP vbnc  nb   VSS sg13_lv_nmos w=16u  l=2u   ng=4
xm9  na   vbn   VSS  VSS sg13_lv_nmos w=24u  l=6u   ng=6   $ fixed part, 144 um2 and long for matching and gds
xm10 nb   vbn   VSS  VSS sg13_lv_nmos w=24u  l=6u   ng=6
xm11 na   vcmfb VSS  VSS sg13_lv_nmos w=1.5u l=3u   ng=1   $ about 10% of the sink, short so eight of them load vcmfb lightly
xm12 nb   vcmfb VSS  VSS sg13_lv_nmos w=1.5u l=3u   ng=1

.ends karto_unit
