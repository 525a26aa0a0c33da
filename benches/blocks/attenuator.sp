Attenuator block bench

* supplies and control levels
vsup vdd 0 {vdd}
rcon vdd von 200
rcoff voff 0 200

* buffer-like sources: 80 ohm loads and 1 pF couplers on each side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp1 sp cp1 80
rsn1 sn cn1 80
xcp1 cp1 inp1 cap_cmim w=26u l=26u
xcn1 cn1 inn1 cap_cmim w=26u l=26u
rsp2 sp cp2 80
rsn2 sn cn2 80
xcp2 cp2 inp2 cap_cmim w=26u l=26u
xcn2 cn2 inn2 cap_cmim w=26u l=26u

* attenuator on and off
xon inp1 inn1 outp1 outn1 von voff 0 attenuator
xoff inp2 inn2 outp2 outn2 voff von 0 attenuator

* 100 ohm loads
rl1 outp1 outn1 100
rl2 outp2 outn2 100
cl1p outp1 0 20f
cl1n outn1 0 20f
cl2p outp2 0 20f
cl2n outn2 0 20f

.ac lin 1 24g 24g

.control
set num_threads=1
run
let vin_on = mag(v(inp1) - v(inn1))
let vout_on = mag(v(outp1) - v(outn1))
let vout_off = mag(v(outp2) - v(outn2))
let on_loss_db = 20*log10(vin_on/vout_on)
let off_loss_db = 20*log10(vin_on/vout_off)
let on_off_db = 20*log10(vout_on/vout_off)
echo "on_loss_db = $&on_loss_db"
echo "off_loss_db = $&off_loss_db"
echo "on_off_ratio_db = $&on_off_db"
.endc
.end
