* rx_core: quad, LO buffer, offset DAC and comparator

.subckt rx_core ep en tap lo_inp lo_inn lo_outp lo_outn lop lon bbp bbn
+ code5 code4 code3 code2 code1 code0 swap clk comp vtail_q vtail_lo vbp vdd vss

xquad ep en tap lop lon bbp bbn vtail_q vdd vss quad
xlo lo_inp lo_inn lo_outp lo_outn vtail_lo vdd vss lo_buffer
xdac code5 code4 code3 code2 code1 code0 bbp bbn vbp vdd vss offset_dac
xcomp bbp bbn swap clk comp vtail_q vdd vss comparator

.ends
