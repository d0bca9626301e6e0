# Stage: the vertical plan -- where the NMOS and PMOS bands, the two channel rows and the input pin zones sit.
# NMOS bottom-aligned at nmos_bottom, PMOS at pmos_bottom.  Between them R1 carries X, R2 carries Z (left)
# and the CLK pin (right); the input pins sit in two staggered zones above the network, where there is no PMOS.
require_relative 'refusal'
require_relative 'lengths'

def plan_rows(cell)
  buffer, p, stack_w = cell.values_at(:buffer, :sizes, :stack_w)
  grid, gat_b, gat_c, gat_d, act_b, cnt, cnt_c, cnt_d, m1_a, m1_b, m1_c1, m1_e, m1_area, nw_c, nw_d, psd_i, psd_j =
    cell[:rules].values_at(:grid, :gat_b, :gat_c, :gat_d, :act_b, :cnt, :cnt_c, :cnt_d, :m1_a, :m1_b, :m1_c1, :m1_e,
                           :m1_area, :nw_c, :nw_d, :psd_i, :psd_j)
  vss, vdd, nwell_y, psd_y, ptap_y, ptap_psd_y, ntap_y, via_w, via_l =
    cell[:row].values_at(:vss, :vdd, :nwell_y, :psd_y, :ptap_y, :ptap_psd_y, :ntap_y, :via_w, :via_l)

  yn0 = [ptap_y[1] + act_b, ptap_y[1] + gat_d + gat_c, ptap_psd_y[1] + psd_j].max
  wn_max = buffer ? [p['invn_w'], p['bufn_w']].max : ([p['foot_w'], p['invn_w']] + stack_w.values).max
  wp_max = buffer ? [p['invp_w'], p['bufp_w']].max : [p['pre_w'], p['invp_w'], p['keep_w']].max
  nt = yn0 + wn_max
  r1h = m1_a
  r1b = snap_up([nt - cnt_c + m1_c1 + m1_b, nt + gat_d + cnt_d - (r1h - cnt) / 2].max, grid)
  r2h = via_w
  r2b = snap_up([r1b + r1h + m1_b,
                 r1b + (r1h + cnt) / 2 + cnt_d + gat_b + cnt_d - (r2h - cnt) / 2].max, grid)
  pb = snap_up([nwell_y[0] + nw_c, psd_y[0] + psd_i, r2b + r2h + m1_b + m1_c1 - cnt_c,
                r2b + (r2h + cnt) / 2 + cnt_d + gat_d].max, grid)
  pt_limit = [psd_y[1] - psd_i, ntap_y[0] - act_b, ntap_y[0] - gat_d - gat_c].min
  nt_limit = nwell_y[0] - nw_d
  if nt > nt_limit
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um: NMOS top #{nt / 1000.0} um passes the NWell spacing limit #{nt_limit / 1000.0} um (limit #{(nt_limit - yn0) / 1000.0} um)"
  end
  if pb + wp_max > pt_limit
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um + widest PMOS #{wp_max / 1000.0} um do not fit the row: " \
                      "their sum must be at most #{(pt_limit - pb + wn_max) / 1000.0} um"
  end
  zone_h = [nm(0.36), snap_up((m1_area + via_w - 1) / via_w, grid)].max
  zone_h = [zone_h, via_l].max
  za_b = r2b + r2h + m1_b
  zb_b = za_b + zone_h + m1_b
  if !buffer && zb_b + zone_h > vdd[0] - m1_b
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um leaves no room for the input pins (limit #{(wn_max - (zb_b + zone_h - vdd[0] + m1_b)) / 1000.0} um)"
  end
  cell[:y] = { nmos_bottom: yn0, nmos_top: nt, r1: [r1b, r1b + r1h], r2: [r2b, r2b + r2h], pmos_bottom: pb,
               zone_a: za_b, zone_b: zb_b }
  cell[:zone_h] = zone_h
  # the rail is wider than M1.e_w over a long run: the foot track keeps the wide-metal spacing M1.e
  cell[:foot_track] = [vss[1] + m1_e, vss[1] + m1_e + m1_a]
end
