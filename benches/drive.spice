.subckt code_pins code3 code2 code1 code0 supply params: code=8
ebit3 code3 0 supply 0 {floor(code / 8)}
ebit2 code2 0 supply 0 {floor(code / 4) - 2 * floor(code / 8)}
ebit1 code1 0 supply 0 {floor(code / 2) - 2 * floor(code / 4)}
ebit0 code0 0 supply 0 {code - 2 * floor(code / 2)}
.ends code_pins
