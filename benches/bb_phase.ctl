* Baseband phase, amplitudes and LO high time over two baseband cycles from the time that
* the deck sets in bb_start, for the decks that carry the LO path. Included inside .control.

* high time at the mixer gates over 480 LO periods
let t_start = $bb_start
let t_lo_end = t_start + 200n
let v_half = mean(v(vddd)) / 2
let nt = length(time)
let dt = time[1, nt - 1] - time[0, nt - 2]
let in_window = (time[0, nt - 2] ge t_start) * (time[1, nt - 1] le t_lo_end)
foreach phase ip in qp qn
  let a = v(xdut.lo_$phase)[0, nt - 2] - v_half
  let b = v(xdut.lo_$phase)[1, nt - 1] - v_half
  let above_a = a gt 0
  let above_b = b gt 0
  let cross = above_a + above_b - 2 * above_a * above_b
  let part = above_a * above_b + cross * (above_a * a + above_b * b) / (abs(b - a) + (cross eq 0))
  let duty = 100 * mean(part * dt * in_window) / mean(dt * in_window)
  echo "duty_{$phase}_pct = $&duty"
end

* Average over exactly one LO period to remove the LO ripple on the baseband caps
linearize v(bbip) v(bbin) v(bbqp) v(bbqn) v(vcq)
let t_start = $bb_start
let vcp_v = mean(v(vcq))
let per_lo = 1/2.4e9
let per_bb = 100n
let h = time[1] - time[0]
let nwin = floor(per_lo/h + 0.5)
let n = length(time)
let idx = vector(n)
let sum_i = avg(v(bbip) - v(bbin)) * (idx + 1)
let sum_q = avg(v(bbqp) - v(bbqn)) * (idx + 1)
let ma_i = (sum_i[nwin, n - 1] - sum_i[0, n - 1 - nwin]) / nwin
let ma_q = (sum_q[nwin, n - 1] - sum_q[0, n - 1 - nwin]) / nwin
let t_ma = time[0, n - 1 - nwin] + (nwin + 1) / 2 * h

* two baseband cycles after the start-up transient
let k0 = floor((t_start - t_ma[0]) / h)
let k1 = k0 + floor(2 * per_bb / h)
let t_w = t_ma[k0, k1]
let x_i = ma_i[k0, k1]
let x_q = ma_q[k0, k1]
let m = length(t_w)

* zero crossings, linearly interpolated
let d_i = (x_i[1, m - 1] gt 0) - (x_i[0, m - 2] gt 0)
let d_q = (x_q[1, m - 1] gt 0) - (x_q[0, m - 2] gt 0)
let tc_i = t_w[0, m - 2] - x_i[0, m - 2] * h / (x_i[1, m - 1] - x_i[0, m - 2] + (d_i eq 0))
let tc_q = t_w[0, m - 2] - x_q[0, m - 2] * h / (x_q[1, m - 1] - x_q[0, m - 2] + (d_q eq 0))
let rise_i = d_i gt 0.5
let fall_i = d_i lt -0.5
let rise_q = d_q gt 0.5
let fall_q = d_q lt -0.5
let n_rise_i = mean(rise_i) * length(rise_i)
let n_fall_i = mean(fall_i) * length(fall_i)
let n_rise_q = mean(rise_q) * length(rise_q)
let n_fall_q = mean(fall_q) * length(fall_q)

if n_rise_i = 2 & n_fall_i = 2 & n_rise_q = 2 & n_fall_q = 2
  let lead_rise = mean(rise_i * tc_i) / mean(rise_i) - mean(rise_q * tc_q) / mean(rise_q)
  let lead_fall = mean(fall_i * tc_i) / mean(fall_i) - mean(fall_q * tc_q) / mean(fall_q)
  if lead_rise < 0
    let lead_rise = lead_rise + per_bb
  end
  if lead_fall < 0
    let lead_fall = lead_fall + per_bb
  end
  let bb_phase_deg = (lead_rise + lead_fall) / 2 / per_bb * 360 - 90
  echo "bb_phase_deg = $&bb_phase_deg"
  let amp_i = (vecmax(x_i) - vecmin(x_i)) / 2
  let amp_q = (vecmax(x_q) - vecmin(x_q)) / 2
  let gain_imbalance = 20 * log10(amp_i / amp_q)
  echo "amp_i_v = $&amp_i"
  echo "amp_q_v = $&amp_q"
  echo "gain_imbalance_db = $&gain_imbalance"
  echo "vcp_v = $&vcp_v"
else
  echo "lo_phase: expected two rising and two falling baseband crossings, found I $&n_rise_i $&n_fall_i Q $&n_rise_q $&n_fall_q"
end
