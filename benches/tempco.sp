sakgm replica gm over temperature with the code held
.param vdd=1.2 fclk=50e6
.csparam supply_start={vdd}
.csparam fclk={fclk}
.include benches/bias_chain.inc

.control
set num_threads=1
set fclk = "$&fclk"
set supply = "$&supply_start"

* trim at 25 C
option temp=25
source benches/trim_search.ngs

* sweep the temperature
* Keep the smallest margin in a variable, because each operating point starts a new plot.
set tail_margin_min = 1e9
foreach celsius -40 -10 25 55 85
  option temp=$celsius
  source benches/inputs_at_output.ngs
  let gm = 1e6*@n.xreplica.xinp.nsg13_lv_nmos[gm]
  let tail_margin = 1000*(@n.xreplica.xtaila.nsg13_lv_nmos[vds] - @n.xreplica.xtaila.nsg13_lv_nmos[vdss])
  if tail_margin < $tail_margin_min
    set tail_margin_min = "$&tail_margin"
  end
  echo "sweep $celsius $&gm"
  echo "progress: $celsius C, gm $&gm uS, tail margin $&tail_margin mV"
end
echo "tail_margin_min_mv = $tail_margin_min"
echo "code = $code"
.endc
.end
