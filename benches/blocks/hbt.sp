LNA first-stage HBT at its bias current

* Nx=6 as Q1 of the LNA, at the first stage's collector current
.param ic_target=2.4m collector_voltage=1.0
.csparam ic_target={ic_target}

vce coll 0 {collector_voltage}
ibase 0 base dc 20u ac 1
xq coll base 0 0 npn13G2 Nx=6

.control
* set the base current for the target collector current
let target = ic_target
let base_current = 20e-6
let step = 0
while step < 12
  alter ibase dc = base_current
  op
  let collector = -i(vce)
  let base_current = base_current * target / collector
  let step = step + 1
end
let ic_ma = 1000 * collector
let beta = collector / base_current
echo "ic_ma = $&ic_ma"
echo "beta = $&beta"

* read the current gain at 61 GHz and where it falls to one
ac dec 20 1e9 1e12
let h21 = mag(i(vce))
meas ac ft_hz when h21=1
meas ac h21_61g find h21 at=61e9
let ft_ghz = ft_hz / 1e9
let h21_61g_db = 20 * log10(h21_61g)
echo "ft_ghz = $&ft_ghz"
echo "h21_61g_db = $&h21_61g_db"
.endc

.end
