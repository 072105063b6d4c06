* Gibrot row setting, included in a control section

* The vector state holds one row (i_code, q_code, i_neg, q_neg, vi, vq), made
* with compose just before this file. Each high bit goes on its buffer input
* at the level of vlogic.
let logic = @vlogic[dc]
foreach bit 0 1 2 3 4
  let level = logic * (floor(state[0] / 2^$bit) % 2)
  alter v.xlogic.vl_ic$bit dc = $&level
  let level = logic * (floor(state[1] / 2^$bit) % 2)
  alter v.xlogic.vl_qc$bit dc = $&level
end
let level = logic * state[2]
alter v.xlogic.vl_ineg dc = $&level
let level = logic * state[3]
alter v.xlogic.vl_qneg dc = $&level
foreach bit 0 1 2
  let level = logic * (floor(state[4] / 2^$bit) % 2)
  alter v.xlogic.vl_vi$bit dc = $&level
  let level = logic * (floor(state[5] / 2^$bit) % 2)
  alter v.xlogic.vl_vq$bit dc = $&level
end
