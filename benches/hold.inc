* Channel bench: code and swap from the bench, for benches without the SAR

.param code=32
vcode5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vswap swap 0 0
