* karto_sinkref.sp
* ------------------------------------------------------------------------------
* karto_sinkref.sp    sink gate from source less input current
* ------------------------------------------------------------------------------

.subckt karto_sinkref VDD VSS VCM vbt vbp vbpc vbnc vbn

* quarter-scale copy of one unit half
xm3  fr   vbp  VDD  VDD sg13_lv_pmos w=8u   l=2u   ng=2   $ folding source, quarter
xm1  fr   VCM  tr   VSS sg13_lv_nmos w=1.6u l=1u   ng=1   $ input device, quarter
xm0  tr   vbt  VSS  VSS sg13_lv_nmos w=2u   l=2u   ng=1   $ half tail, quarter
xm5  vbn  vbpc fr   VDD sg13_lv_pmos w=3u   l=0.5u ng=1   $ PMOS cascode, quarter

* The diode takes what the input leaves of the source current. Its gate sits
* above the cascode, so its drain is held where the unit's sink drains are.
xm7  vbn  vbnc nr   VSS sg13_lv_nmos w=4u   l=2u   ng=1   $ NMOS cascode, quarter
xm9  nr   vbn  VSS  VSS sg13_lv_nmos w=3u   l=2u   ng=1   $ whole sink, fixed part and vcmfb part at rest

.ends karto_sinkref
