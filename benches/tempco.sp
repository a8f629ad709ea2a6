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
foreach celsius -40 -10 25 55 85
  option temp=$celsius
  source benches/inputs_at_output.ngs
  let gm = 1e6*@n.xreplica.xinp.nsg13_lv_nmos[gm]
  echo "sweep $celsius $&gm"
end
echo "code = $code"
.endc
.end
