# Stage: the pins.  Domino: the CLK contact and pin bar in R2, and the input pins in two zones above the
# network (this may push the network right).  Buffer: A in R2, Y on a poly bar in R1, Z as an R2 bar.
# Every pin bar reaches a Metal2 track.
require_relative 'refusal'
require_relative 'lengths'
require_relative 'columns'

# The first Metal2 track at or right of x.
def track_right_of(x, row)
  row[:m2_off] + (((x - row[:m2_off]).to_f / row[:m2_pitch]).ceil) * row[:m2_pitch]
end

def place_pins(cell)
  if cell[:buffer]
    place_buffer_pins(cell)
  else
    # the keeper's gate contact (Z) lands in R2, on the Z bar
    r2 = cell[:y][:r2]
    cell[:cols][column_index(cell[:cols], :keeper)][:pad_y] = r2[0] + (r2[1] - r2[0]) / 2
    place_clk_pin(cell)
    place_input_pins(cell)
  end
end

# A: contact in R2 left of the Y strap, its bar reaching the first Metal2 track inside the cell.
# Y: contact in R1 right of the A gate, on a poly bar over every output-stage gate.
def place_buffer_pins(cell)
  cols, l, row = cell.values_at(:cols, :l, :row)
  grid, gat_b, cnt, cnt_d, m1_a, m1_b, m1_c1, m1_area, pad_half =
    cell[:rules].values_at(:grid, :gat_b, :cnt, :cnt_d, :m1_a, :m1_b, :m1_c1, :m1_area, :pad_half)
  via_l = row[:via_l]
  r2h = cell[:y][:r2][1] - cell[:y][:r2][0]
  ga = cols[column_index(cols, :bin)]; yc = cols[column_index(cols, :y)]
  t_a = track_right_of(cell[:margins][:m1] + via_l / 2, row)
  a_cnt_r = yc[:x] - m1_a / 2 - m1_b - m1_c1
  short = t_a + via_l / 2 - (a_cnt_r + m1_c1)
  cols.each { |c| c[:x] += snap_up(short, grid) if c[:x] } if short > 0
  a_cnt_r = yc[:x] - m1_a / 2 - m1_b - m1_c1
  a_bar = [[t_a - via_l / 2, a_cnt_r - cnt - m1_c1].min, a_cnt_r + m1_c1]
  a_bar[0] = [a_bar[0], a_bar[1] - snap_up((m1_area + r2h - 1) / r2h, grid)].min
  a_pad = [a_cnt_r - cnt - cnt_d, [a_cnt_r + cnt_d, ga[:x] + l / 2].max]
  outs = cols.select { |c| c[:role] == :bout }
  y_cnt_x = snap_up([ga[:x] + l / 2 + gat_b + pad_half, yc[:x] + m1_a / 2 + m1_b].max, grid)
  y_poly = [y_cnt_x - pad_half, outs.last[:x] + l / 2]
  zx = cols.select { |c| c[:kind] == :d && c[:n] == 'Z' }.map { |c| c[:x] }
  z_bar = [zx.min - m1_a / 2, zx.max + m1_a / 2]
  t_z = track_right_of(z_bar[0] + via_l / 2, row)
  z_bar[1] = snap_up([z_bar[1], t_z + via_l / 2, z_bar[0] + snap_up((m1_area + r2h - 1) / r2h, grid)].max, grid)
  cell[:pins] = []
  cell[:buffer_pins] = { a_cnt_r: a_cnt_r, a_bar: a_bar, a_pad: a_pad, y_strap_x: yc[:x], y_cnt_x: y_cnt_x,
                         y_poly: y_poly, z_bar: z_bar }
end

# CLK landing in R2, right of the PMOS X strap; the first network gate keeps Gat.b from its poly pad.
# The pin bar runs from the contact to the first Metal2 track it can cover.
def place_clk_pin(cell)
  cols, row = cell.values_at(:cols, :row)
  grid, gat_b, gat_d, cnt, cnt_d, cnt_e, m1_a, m1_b, m1_c1, m1_area, half_cnt, pad_half, edge_d =
    cell[:rules].values_at(:grid, :gat_b, :gat_d, :cnt, :cnt_d, :cnt_e, :m1_a, :m1_b, :m1_c1, :m1_area,
                           :half_cnt, :pad_half, :edge_d)
  r2h = cell[:y][:r2][1] - cell[:y][:r2][0]
  i_c3 = column_index(cols, :c3)
  # the bar starts right of the last PMOS X strap (it runs down through R2 to R1): the one at c_x, or the
  # precharge fingers' last; the contact sits on the clock gate right of it, the clock gates joined in R2
  i_xs = (column_index(cols, :cx)..i_c3).select { |i| cols[i][:kind] == :d && cols[i][:p] == 'X' }.max
  clk_gates = cols.select { |c| c[:role] == :clk }
  clk = clk_gates.find { |c| c[:x] > cols[i_xs][:x] }
  clk_bar_l = cols[i_xs][:x] + m1_a / 2 + m1_b
  clk_cnt_l = snap_up([clk_bar_l + m1_c1, clk[:x] - half_cnt].max, grid)
  clk_pad_r = [clk_cnt_l + cnt + cnt_d, clk_gates.last[:x] + clk_gates.last[:l] / 2].max
  first_net_g = cols[(i_c3 + 1)..-1].find { |c| c[:kind] == :g }
  if first_net_g
    # ... and its pin contact, which may sit level with the PMOS band, keeps Cnt.e from the PMOS Activ
    need = [clk_pad_r + gat_b + first_net_g[:l] / 2,
            cols[i_c3][:x] + edge_d + [cnt_e + half_cnt, gat_d + pad_half].max].max
    shift = need - first_net_g[:x]
    if shift > 0
      cols[(i_c3 + 1)..-1].each { |c| c[:x] += snap_up(shift, grid) if c[:x] }
    end
  end
  clk_bar_r = clk_cnt_l + cnt + m1_c1
  t = track_right_of(clk_bar_l + row[:via_l] / 2, row)
  clk_bar_r = [clk_bar_r, t + row[:via_l] / 2, clk_bar_l + snap_up((m1_area + r2h - 1) / r2h, grid)].max
  clk_bar_r = snap_up(clk_bar_r, grid)
  cell[:clk_pin] = { cnt_l: clk_cnt_l, pad_r: clk_pad_r, bar: [clk_bar_l, clk_bar_r] }
end

# Input pins above the network: two zones, each bar reaches a Metal2 track.  cell[:pins] lists, per input,
# its gates' x (gxs) and its bar; each net gate gets pad_y, the height of its poly pad.
def place_input_pins(cell)
  cols, network, zone_h, row = cell.values_at(:cols, :network, :zone_h, :row)
  za_b, zb_b = cell[:y].values_at(:zone_a, :zone_b)
  grid, gat_b, m1_a, m1_b, m1_area, half_cnt, pad_half =
    cell[:rules].values_at(:grid, :gat_b, :m1_a, :m1_b, :m1_area, :half_cnt, :pad_half)
  m2_pitch, m2_off, via_w = row.values_at(:m2_pitch, :m2_off, :via_w)
  i_c3 = column_index(cols, :c3)
  net_left = cols[i_c3][:x] + m1_a / 2 + m1_b      # right of the PMOS VDD strap at c3
  netgates = cols.select { |c| c[:role] == :net }
  groups = {}                                      # input -> its gates, left to right
  netgates.each { |g| (groups[g[:n][:gate]] ||= []) << g }
  nets = groups.keys
  pad_pitch = 2 * pad_half + gat_b                 # two poly pads side by side in one zone
  zone_of = {}
  if groups.values.all? { |gs| gs.size == 1 }
    # one gate per input: the zones alternate, so neighbouring pads never share a zone
    netgates.each_with_index { |g, k| zone_of[g[:n][:gate]] = k.even? ? :a : :b }
  else
    # an input that drives several gates joins them with one bar in one zone. In a zone the inputs' spans
    # must not interleave; two pads of different inputs side by side in one zone need pad_pitch, so the
    # assignment that needs the least extra room wins (ties: the first in a fixed order).
    best = nil
    (0...(1 << nets.size)).each do |mask|
      z = {}
      nets.each_with_index { |n, i| z[n] = mask[i] == 0 ? :a : :b }
      spans = nets.map { |n| [z[n], groups[n].first[:x], groups[n].last[:x]] }
      next unless spans.combination(2).all? { |u, w| u[0] != w[0] || u[2] < w[1] || w[2] < u[1] }
      cost = 0
      netgates.each_cons(2) do |g, h|
        a, b = g[:n][:gate], h[:n][:gate]
        cost += [pad_pitch - (h[:x] - g[:x]), 0].max if a != b && z[a] == z[b]
      end
      best = [cost, z] if best.nil? || cost < best[0]
    end
    raise ParamError, "network '#{network}': its repeated inputs cannot share the two pin zones in this order" unless best
    zone_of = best[1]
    netgates.each_cons(2) do |g, h|
      a, b = g[:n][:gate], h[:n][:gate]
      next unless a != b && zone_of[a] == zone_of[b]
      gap = pad_pitch - (h[:x] - g[:x])
      next if gap <= 0
      ih = cols.index(h)
      cols[ih..-1].each { |c| c[:x] += snap_up(gap, grid) if c[:x] }
      mid = cols[ih - 1]
      mid[:x] = snap_up((g[:x] + h[:x]) / 2, grid) if mid[:kind] == :d && !mid[:contact]
    end
  end
  zone_last = { a: nil, b: nil }
  pins = []
  wmin = snap_up((m1_area + zone_h - 1) / zone_h, grid)
  nets.sort_by { |n| [groups[n].first[:x], n] }.each do |net|
    gs = groups[net]
    zone = zone_of[net]
    yb = zone == :a ? za_b : zb_b
    lo = gs.first[:x] - half_cnt; hi = gs.last[:x] + half_cnt
    gx = (gs.first[:x] + gs.last[:x]) / 2
    best = nil
    base = ((gx - m2_off).to_f / m2_pitch).round
    [0, -1, 1, -2, 2].map { |d| m2_off + (base + d) * m2_pitch }.sort_by { |t| [(t - gx).abs, t] }.each do |t|
      bl = [lo, t - via_w / 2].min
      br = [hi, t + via_w / 2].max
      if br - bl < wmin
        extra = wmin - (br - bl)
        bl -= extra / 2; br = bl + wmin
      end
      bl = snap_dn(bl, grid); br = snap_up(br, grid)
      next if bl < net_left
      next if zone_last[zone] && bl < zone_last[zone] + m1_b
      best = [bl, br]
      break
    end
    raise ParamError, "no room for the pin of input #{net} on a Metal2 track (network too dense)" unless best
    zone_last[zone] = best[1]
    gs.each { |g| g[:pad_y] = yb + zone_h / 2 }
    pins << { net: net, gxs: gs.map { |g| g[:x] }, x0: best[0], x1: best[1], y0: yb, y1: yb + zone_h }
  end
  cell[:pins] = pins
end
