* karto_ctrl.sp
* ------------------------------------------------------------------------------
* karto_ctrl.sp    test register, Icarus inside ngspice
* ------------------------------------------------------------------------------

.subckt karto_ctrl VDD VSS RST_N SCLK SDI SLE MODE0 MODE1 EN2 EN3 EN4
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

* Both thresholds sit at vdd/2, so a slow edge never reaches the register as
* an unknown. Digital nets carry a d_ prefix because ngspice ignores case and
* would otherwise merge them with the analog ports.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

ain [RST_N SCLK SDI SLE MODE0 MODE1 start]
+ [d_rst_pin d_sclk d_sdi d_sle d_mode0 d_mode1 d_start] ctrl_in

* Time-zero reset edge
* Icarus takes the time-zero inputs before its processes wait on any edge, so
* a reset held low from time zero would never clear the register. The reset
* seen by Icarus is therefore held high until 1.5 ns and then follows RST_N.
vstart start 0 pwl(0 {vdd} 1n {vdd} 2n 0)

.model ctrl_or d_or
aor [d_rst_pin d_start] d_rst_n ctrl_or

* ------------------------------------------------------------------------------
* Register
* ------------------------------------------------------------------------------

* Ports map in the order of the module header, inputs first.
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/karto_ctrl.vvp"]

artl [d_rst_n d_sclk d_sdi d_sle d_mode0 d_mode1]
+ [d_en2 d_en3 d_en4 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7] ctrl_rtl

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

aout [d_en2 d_en3 d_en4 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7]
+ [EN2 EN3 EN4 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7] ctrl_out

.ends karto_ctrl
