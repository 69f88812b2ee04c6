* Start-state check, sourced after each transient (or an op) and before any charge. The deck
* sets csa_node to its CSA output's name. Every test starts failed, because ngspice skips a
* branch whose condition it cannot evaluate, and quits with status 1 on a false state.
let start_ok = 0
if length(v(vref)) gt 1
  let start_vref = v(vref)[0]
  let start_csa_mv = 1e3 * (v($csa_node)[0] - v(vref)[0])
  let start_out_mv = 1e3 * (v(out)[0] - v(vref)[0])
else
  let start_vref = v(vref)
  let start_csa_mv = 1e3 * (v($csa_node) - v(vref))
  let start_out_mv = 1e3 * (v(out) - v(vref))
end
echo "start state: vref $&start_vref V, CSA output $&start_csa_mv mV and out $&start_out_mv mV above vref"

* out idles near 10 mV above vref in the 200 ns range and 10 mV to 90 mV in the 800 ns range; the
* false states met so far put it hundreds of mV under vref
let start_out_low = 1
let start_out_high = -1
if start_range gt 0.5
  let start_out_low = -40
  let start_out_high = 150
end
if start_range lt 0.5
  let start_out_low = -40
  let start_out_high = 60
end

let start_ok = (start_vref gt 1.25) and (start_vref lt 1.35) and (start_csa_mv gt 100) and (start_csa_mv lt 450) and (start_out_mv gt start_out_low) and (start_out_mv lt start_out_high)
if start_ok
  echo "start state within its windows"
else
  echo "Error: false start state (windows: vref 1.25 to 1.35 V, CSA output 100 to 450 mV and out $&start_out_low to $&start_out_high mV above vref)"
  quit 1
end
