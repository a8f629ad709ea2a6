sakgm replica gm over the supply range with the code held
.param vdd=1.2 fclk=50e6
.csparam supply_start={vdd}
.csparam fclk={fclk}
.include benches/bias_chain.inc

.control
set num_threads=1
set fclk = "$&fclk"
set supply = "$&supply_start"
source benches/trim_search.ngs

* sweep the supply
foreach level 1.08 1.14 1.2 1.26 1.32
  alter vsupply dc = $level
  set supply = $level
  source benches/apply_code.ngs
  source benches/inputs_at_output.ngs
  let gm = 1e6*@n.xreplica.xinp.nsg13_lv_nmos[gm]
  echo "sweep $level $&gm"
end
echo "code = $code"
.endc
.end
