* Tank inductor

.subckt tank_inductor ta tb ct
* winding halves
* The loss is a fixed series resistor without a temperature coefficient, so Q is 15 at 24 GHz at every corner.
l1 ta na 0.175n
r1 na ct 1.76  $ 0.175 nH at 24 GHz over Q 15
l2 tb nb 0.175n
r2 nb ct 1.76

* winding capacitance
c1 ta tb 3f
.ends
