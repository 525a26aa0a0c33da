Logic clock-to-output and decision path in the kit's cells

* supply
vsupply vdd 0 {vdd}

* logic clock at the port, falling at 2 ns, with 50 ps edges
vclk clk_port 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0)
xbuf_clk clk_logic clk_port vdd 0 sg13g2_buf_1

* clock tree as routed by the flow: root, leaf, and the inverter of each falling-edge register
* The leaf drives seven registers and the root three leaves, as in the routed logic.
xroot tree0 clk_logic vdd 0 sg13g2_buf_4
xleaf tree1 tree0 vdd 0 sg13g2_buf_4
xinv clk_ff tree1 vdd 0 sg13g2_inv_1
xload1 l1 tree1 vdd 0 sg13g2_inv_1
xload2 l2 tree1 vdd 0 sg13g2_inv_1
xload3 l3 tree1 vdd 0 sg13g2_inv_1
xload4 l4 tree1 vdd 0 sg13g2_inv_1
xload5 l5 tree1 vdd 0 sg13g2_inv_1
xload6 l6 tree1 vdd 0 sg13g2_inv_1
xroot_load1 r1 tree0 vdd 0 sg13g2_buf_4
xroot_load2 r2 tree0 vdd 0 sg13g2_buf_4

* register with its output on the port, into the level above's buffer
vd d 0 pwl(0 0 1n 0 1.05n {vdd})
* reset clears both registers first
vrst rst 0 pwl(0 0 0.5n 0 0.55n {vdd})
xff q clk_ff d rst vdd 0 sg13g2_dfrbpq_1
cwire q 0 5f  $ port wire
xout track q vdd 0 sg13g2_buf_1

* decision path as routed: the level above's buffer, nand2b, rebuffer, a21oi, mux into a register
vdec dec_port 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_dec dec dec_port vdd 0 sg13g2_buf_1
xg1 n1 dec one vdd 0 sg13g2_nand2b_2
xg2 n2 n1 vdd 0 sg13g2_buf_1
xg3 n3 n2 one zero vdd 0 sg13g2_a21oi_2
xg4 n4 zero n3 one vdd 0 sg13g2_mux2_1
xff2 q2 clk_ff n4 rst vdd 0 sg13g2_dfrbpq_1
vone one 0 {vdd}
vzero zero 0 0
cn1 n1 0 3f  $ routed wire of each net
cn2 n2 0 3f
cn3 n3 0 3f

.control
set num_threads=1
tran 1p 3.5n
let half = {vdd}/2
meas tran t_clk when v(clk_port)=half fall=1
meas tran t_q when v(q)=half rise=1
meas tran t_dec when v(dec_port)=half rise=1
meas tran t_d when v(n4)=half cross=1
let clock_to_output_ns = (t_q - t_clk)*1e9
let decision_path_ns = (t_d - t_dec)*1e9
echo "clock_to_output_ns = $&clock_to_output_ns"
echo "decision_path_ns = $&decision_path_ns"
.endc
.end
