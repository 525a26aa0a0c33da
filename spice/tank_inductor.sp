* Tank inductor

.subckt tank_inductor ta tb ct vss
* leads from the oscillator's edge
* Each lead continues the oscillator's 6 um TopMetal2 line for 20 um to the winding. Their
* inductance is not modelled, as Magic extracts none from the drawn lines either.
rleada ta wa 0.037  $ 20 um over 6 um at 11 mohm/sq
rleadb tb wb 0.037
rleadc wc ct 0.055  $ the centre tap's 4 um lead
xleada ta vss cparasitic c=2.0f  $ 120 um2 at 3.23 aF/um2 and 52 um of edge at 31.2 aF/um
xleadb tb vss cparasitic c=2.0f

* winding halves
* The loss is a fixed series resistor without a temperature coefficient, so Q is 15 at 24 GHz at every corner.
l1 wa na 0.175n
r1 na wc 1.76  $ 0.175 nH at 24 GHz over Q 15
l2 wb nb 0.175n
r2 nb wc 1.76

* winding capacitance
c1 wa wb 3f
.ends
