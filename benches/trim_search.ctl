*ng_script
* six-step search with the switches closed: a set bit stays when VS is still above the target
let trim_code = 0
let trim_bit = 5
while trim_bit >= 0
  let trial = trim_code + 2^trim_bit
  let b0 = trial - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b5 = floor(trial/32)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam c5 = $&b5
  alterparam cal = 1
  reset
  op
  if v(xa.vs) > v(xa.vtarget)
    let trim_code = trial
  end
  let trim_bit = trim_bit - 1
end

* final code, switches open
let b0 = trim_code - 2*floor(trim_code/2)
let b1 = floor(trim_code/2) - 2*floor(trim_code/4)
let b2 = floor(trim_code/4) - 2*floor(trim_code/8)
let b3 = floor(trim_code/8) - 2*floor(trim_code/16)
let b4 = floor(trim_code/16) - 2*floor(trim_code/32)
let b5 = floor(trim_code/32)
alterparam c0 = $&b0
alterparam c1 = $&b1
alterparam c2 = $&b2
alterparam c3 = $&b3
alterparam c4 = $&b4
alterparam c5 = $&b5
alterparam cal = 0
reset
echo "trim_code = $&trim_code"

* comparator supply at the code found, switches open: the currents of its devices whose source is VDD, in the
* operating point, where CLR holds its latch (gate and junction leakage of a few pA left out)
if $?drive_comparator
  op
  let cmp_supply = 0
  foreach device md1p md2p md3p md4p mh1 mh2 mo1 mo5 mr1 mr2 mr3 mr4 mpp mpn mbsp mbrp mq0 mqb1 mop mdp
    let cmp_supply = cmp_supply + abs(@n.xa.xcmp.x{$device}.nsg13_lv_pmos[ids])
  end
  let cmp_supply_na = cmp_supply * 1e9
  echo "cmp_supply_na = $&cmp_supply_na"
  destroy
end
