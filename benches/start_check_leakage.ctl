* Start-state check for a deck that sets the detector's leakage, sourced after each transient (or
* an op) and before any charge. The CSA output and out idle higher with more leakage, so this check
* holds vref to its window, the CSA input within 3 mV of vref (the loop is closed and linear; the
* load mirror's cancellation branch offsets it by about 0.7 mV) and out between 40 mV under vref
* and 1.3 V over it; the false states met so far put vref near 0.8 V or out below vref. Every test
* starts failed, and the deck quits with status 1 on a false state.
let start_ok = 0
if length(v(vref)) gt 1
  let start_vref = v(vref)[0]
  let start_in_mv = 1e3 * (v(in)[0] - v(vref)[0])
  let start_out_mv = 1e3 * (v(out)[0] - v(vref)[0])
else
  let start_vref = v(vref)
  let start_in_mv = 1e3 * (v(in) - v(vref))
  let start_out_mv = 1e3 * (v(out) - v(vref))
end
echo "start state: vref $&start_vref V, in $&start_in_mv mV and out $&start_out_mv mV above vref"
let start_ok = (start_vref gt 1.25) and (start_vref lt 1.35) and (abs(start_in_mv) lt 3) and (start_out_mv gt -40) and (start_out_mv lt 1300)
if start_ok
  echo "start state within its windows"
else
  echo "Error: false start state (windows: vref 1.25 to 1.35 V, in within 3 mV of vref, out -40 to 1300 mV above vref)"
  quit 1
end
