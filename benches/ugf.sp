sakgm replica unity-gain frequency after a trim search
.param vdd=1.2 fclk=50e6
.csparam supply_start={vdd}
.csparam fclk={fclk}
.include benches/bias_chain.inc

.control
set num_threads=1
set fclk = "$&fclk"
set supply = "$&supply_start"
source benches/trim_search.ngs

* tail margin and gm at the held code
source benches/inputs_at_output.ngs
let gm = 1e6*@n.xreplica.xinp.nsg13_lv_nmos[gm]
let tail_margin = 1000*(@n.xreplica.xtaila.nsg13_lv_nmos[vds] - @n.xreplica.xtaila.nsg13_lv_nmos[vdss])
let gm_cref = 100*(gm/(1e6*$fclk*$cref) - 1)
echo "gm_us = $&gm"
echo "gm_cref_pct = $&gm_cref"
echo "tail_margin_mv = $&tail_margin"

* differential gain over frequency
ac dec 50 10k 1g
let gain = mag(v(outp) - v(outn))
wrdata ugf_gain.txt gain
meas ac gain_dc find gain at=10k
meas ac ugf when gain=1 fall=1
let ugf_mhz = ugf/1e6
let gain_lf = gain_dc
echo "ugf_mhz = $&ugf_mhz"
echo "gain = $&gain_lf"
echo "code = $code"
.endc
.end
