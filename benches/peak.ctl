*ng_script
* highest output level from peak_from to peak_to
if peak_to > peak_from
  let peak_value = -1
  meas tran peak_value max v(pulse) from=$&peak_from to=$&peak_to
else
  echo "error: output peak asked over an empty window"
end
