*ng_script
* widths, rises and highs of a run of Set pulses: the count missing, the
* narrowest and widest width, and the lowest output peak while Set was high
let missing = 0
let narrowest = 1
let widest = 0
let lowest_peak = 1e3
let slot = 0
while slot < length(widths)
  if widths[slot] > 0
    let narrowest = min(narrowest, widths[slot])
    let widest = max(widest, widths[slot])
    let peak_from = rises[slot]
    let peak_to = rises[slot] + highs[slot]
    let peak_value = -1
    source benches/peak.ctl
    let lowest_peak = min(lowest_peak, peak_value)
  else
    let missing = missing + 1
  end
  let slot = slot + 1
end
