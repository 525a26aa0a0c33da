* Tank inductor

.subckt tank_inductor ta tb ct vss
* winding halves
* The loss is a fixed series resistor without a temperature coefficient, so Q is 15 at 24 GHz at every corner.
l1 ta na 0.175n
r1 na ct 1.76  $ 0.175 nH at 24 GHz over Q 15
l2 tb nb 0.175n
r2 nb ct 1.76

* winding capacitance
c1 ta tb 3f

* leads from the oscillator's edge
* Each lead continues the oscillator's 1 um Metal3 tank line for 20 um to the winding, at 75 aF/um to the substrate from the kit's extraction coefficients.
xleada ta vss cparasitic c=1.5f
xleadb tb vss cparasitic c=1.5f
.ends
