* rx_core: quad, LO buffer, offset DAC and comparator

.subckt rx_core ep en tap lo_inp lo_inn lo_outp lo_outn lop lon bbp bbn
+ code5 code4 code3 code2 code1 code0 swap clk comp vtail_q vtail_lo vbp vdd vss

xquad ep en tap lop lon bbp bbn vtail_q vdd vss quad
xlo lo_inp lo_inn lo_outp lo_outn vtail_lo vdd vss lo_buffer
xdac code5 code4 code3 code2 code1 code0 bbp bbn vbp vdd vss offset_dac
xcomp bbp bbn swap clk comp vtail_q vdd vss comparator

* estimated loads of the wires between the drawn cells
* baseband from the quad loads past the DAC to the comparator, about 100 um
xwbbp bbp vss cparasitic C=10f
xwbbn bbn vss cparasitic C=10f
* LO from the buffer to T4 and back to the quad bases, about 30 um each
xwlo_outp lo_outp vss cparasitic C=5f
xwlo_outn lo_outn vss cparasitic C=5f
xwlop lop vss cparasitic C=5f
xwlon lon vss cparasitic C=5f
* RF current from T3 to the quad emitters
xwep ep vss cparasitic C=3f
xwen en vss cparasitic C=3f
xwtap tap vss cparasitic C=3f
* logic lines from the kit buffers
xwcode5 code5 vss cparasitic C=5f
xwcode4 code4 vss cparasitic C=5f
xwcode3 code3 vss cparasitic C=5f
xwcode2 code2 vss cparasitic C=5f
xwcode1 code1 vss cparasitic C=5f
xwcode0 code0 vss cparasitic C=5f
xwswap swap vss cparasitic C=5f
xwclk clk vss cparasitic C=5f
xwcomp comp vss cparasitic C=5f
* bias lines from the bias generator
xwvtail_q vtail_q vss cparasitic C=10f
xwvtail_lo vtail_lo vss cparasitic C=10f
xwvbp vbp vdd cparasitic C=10f

.ends
