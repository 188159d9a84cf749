*ng_script
* code sources from code_value, bit 0 first
let bit_index = 0
while bit_index < 10
  let bit_level = supply * (floor(code_value / 2^bit_index) - 2 * floor(code_value / 2^(bit_index + 1)))
  set bit_name = "$&bit_index"
  alter vcode$bit_name dc = $&bit_level
  let bit_index = bit_index + 1
end
