* BUKAF macro: analog core and trim register

.subckt bukaf inp inm outp outm iref rst_n sclk sdi sle sdo tbi_p tbi_m tbo_p tbo_m
+ vdd vdd_test vss

xcore inp inm outp outm iref code0 code1 code2 code3 code4 test_en
+ tbi_p tbi_m tbo_p tbo_m vdd vdd_test vss bukaf_core
xreg rst_n sclk sdi sle sdo test_en code0 code1 code2 code3 code4 vdd vss trim_reg

.ends bukaf
