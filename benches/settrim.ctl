*ng_script
* trim sources from trim_value, bit 0 first
let bit_index = 0
while bit_index < 6
  let bit_level = supply * (floor(trim_value / 2^bit_index) - 2 * floor(trim_value / 2^(bit_index + 1)))
  set bit_name = "$&bit_index"
  alter vtrim$bit_name dc = $&bit_level
  let bit_index = bit_index + 1
end
