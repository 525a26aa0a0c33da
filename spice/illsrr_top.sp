* Pulse source with its logic interface

.subckt illsrr_top clk ibias width0 width1 gate_en outp outn code0 code1 code2 done vdd vss
+ logic_clk logic_decision logic_code0 logic_code1 logic_code2 logic_track logic_swap logic_done

xcore clk ibias width0 width1 gate_en outp outn code0 code1 code2 track swap decision fsm_clk
+ vdd vss pulse_source

* into the logic
xbuf_clk logic_clk fsm_clk vdd vss sg13g2_buf_1
xbuf_dec logic_decision decision vdd vss sg13g2_buf_1

* out of the logic
xbuf_code0 code0 logic_code0 vdd vss sg13g2_buf_2
xbuf_code1 code1 logic_code1 vdd vss sg13g2_buf_2
xbuf_code2 code2 logic_code2 vdd vss sg13g2_buf_2
xbuf_track track logic_track vdd vss sg13g2_buf_1
xbuf_swap swap logic_swap vdd vss sg13g2_buf_1
xbuf_done done logic_done vdd vss sg13g2_buf_1
.ends
