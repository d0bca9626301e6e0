# Stage: drawing -- every shape from the cell hash, then the GDS and <cell>.place.json.
# Nothing here decides a position that another stage needs; the one refusal left (an X diffusion too narrow
# for the foot track) is found while contacts are drawn, before anything is written.
require 'json'
require_relative 'refusal'
require_relative 'lengths'
require_relative 'columns'

ACTIV = 'Activ.drawing'
POLY = 'GatPoly.drawing'
CONT = 'Cont.drawing'
METAL1 = 'Metal1.drawing'

class Canvas
  attr_reader :layout, :cell
  def initialize(layout, cell, layers)
    @layout, @cell, @layers = layout, cell, layers
    @idx = {}
  end

  def li(name)
    @idx[name] ||= begin
      ln, dt = @layers.fetch(name) { raise "layer #{name} not in the kit's layer table" }
      @layout.layer(RBA::LayerInfo.new(ln, dt))
    end
  end

  def box(name, x0, y0, x1, y1)
    x0, x1 = x1, x0 if x0 > x1
    y0, y1 = y1, y0 if y0 > y1
    @cell.shapes(li(name)).insert(RBA::Box.new(x0, y0, x1, y1))
  end

  def text(name, str, x, y)
    @cell.shapes(li(name)).insert(RBA::Text.new(str, RBA::Trans.new(x, y)))
  end
end

# Draws the cell and writes cell[:out] and its place.json.  The shapes go in in a fixed order, so the GDS
# is the same from run to run (but for KLayout's time stamps).
def draw_cell(cell)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  top = layout.create_cell(cell[:name])
  cv = Canvas.new(layout, top, cell[:layers])
  draw_row(cv, cell)
  draw_diffusion(cv, cell)
  draw_poly(cv, cell)
  draw_contacts_and_straps(cv, cell)
  cell[:buffer] ? draw_buffer_pins(cv, cell) : draw_domino_routing(cv, cell)

  # merge per layer so the GDS is tidy (same geometry)
  [ACTIV, POLY, METAL1].each do |ln|
    idx = cv.li(ln)
    reg = RBA::Region.new(top.shapes(idx))
    reg.merge
    top.shapes(idx).clear
    top.shapes(idx).insert(reg)
  end

  out = cell[:out]
  File.dirname(out).tap { |d| Dir.mkdir(d) unless Dir.exist?(d) }
  layout.write(out)
  write_place(cell)
end

# <cell>.place.json: the row order, every placed column and the vertical plan (nm).
def write_place(cell)
  cols, seq, edges, y = cell.values_at(:cols, :order, :edges, :y)
  report = { cell: cell[:name], sites: cell[:sites], width_um: cell[:width] / 1000.0, network: cell[:network],
             columns: cols.select { |c| c[:x] }.map { |c| { kind: c[:kind], role: c[:role], x: c[:x], l: c[:l], n: c[:n].is_a?(Hash) ? c[:n][:gate] : c[:n], p: c[:p].is_a?(Hash) ? c[:p][:gate] : c[:p] } },
             order: seq.map { |it| it[0] == :g ? edges[it[1]][0] : (it[0] == :d ? it[1] : '|') },
             y: { nmos_bottom: y[:nmos_bottom], nmos_top: y[:nmos_top], r1: y[:r1], r2: y[:r2],
                  pmos_bottom: y[:pmos_bottom], zone_a: y[:zone_a], zone_b: y[:zone_b] } }
  report[:y][:foot_bridge] = foot_bridge(cell) if !cell[:buffer] && (cell[:clk_nf] > 1 || cell[:bridged].any?)
  File.write(cell[:out].sub(/\.gds\z/, '') + '.place.json', JSON.pretty_generate(report))
end

# Boundary, rails, ties, wells, implants -- all from the measured row facts.
def draw_row(cv, cell)
  row, wcell = cell.values_at(:row, :width)
  vss, vdd, ptap_y, ntap_y, ptap_psd_y, psd_y, nwell_y, psd_ext, nwell_ext, tie, tie_x0, tie_pitch =
    row.values_at(:vss, :vdd, :ptap_y, :ntap_y, :ptap_psd_y, :psd_y, :nwell_y, :psd_ext, :nwell_ext, :tie, :tie_x0,
                  :tie_pitch)
  cv.box(row[:boundary_layer], 0, 0, wcell, row[:row_h])
  [[vss, 'VSS'], [vdd, 'VDD']].each do |(y0, y1), net|
    cv.box(METAL1, 0, y0, wcell, y1); cv.box(row[:pin_layer], 0, y0, wcell, y1)
    cv.text(row[:label_layer], net, wcell / 2, (y0 + y1) / 2)
  end
  cv.box(ACTIV, 0, ptap_y[0], wcell, ptap_y[1])
  cv.box(ACTIV, 0, ntap_y[0], wcell, ntap_y[1])
  cv.box('pSD.drawing', -psd_ext, ptap_psd_y[0], wcell + psd_ext, ptap_psd_y[1])
  cv.box('pSD.drawing', -psd_ext, psd_y[0], wcell + psd_ext, psd_y[1])
  cv.box('NWell.drawing', -nwell_ext, nwell_y[0], wcell + nwell_ext, nwell_y[1])
  xt = tie_x0
  while xt + tie <= wcell
    [ptap_y, ntap_y].each { |ty| cv.box(CONT, xt, (ty[0] + ty[1] - tie) / 2, xt + tie, (ty[0] + ty[1] + tie) / 2) }
    xt += tie_pitch
  end
end

# Gate regions, then terminal regions, per side: NMOS bottom-aligned at nmos_bottom, PMOS at pmos_bottom.
def draw_diffusion(cv, cell)
  cols, p = cell.values_at(:cols, :sizes)
  gat_d, w_min, edge_d = cell[:rules].values_at(:gat_d, :w_min, :edge_d)
  yn0, pb = cell[:y].values_at(:nmos_bottom, :pmos_bottom)
  sides = { n: yn0, p: pb }
  sides.each do |side, y0|
    cols.each_with_index do |c, i|
      next unless c[:kind] == :g && c[side]
      w = c[side][:w]
      cv.box(ACTIV, c[:x] - c[:l] / 2, y0, c[:x] + c[:l] / 2, y0 + w)
    end
    cols.each_with_index do |c, i|
      next unless c[:kind] == :d && c[side]
      lg = i > 0 && cols[i - 1][:kind] == :g && cols[i - 1][side] ? cols[i - 1] : nil
      rg = cols[i + 1] && cols[i + 1][:kind] == :g && cols[i + 1][side] ? cols[i + 1] : nil
      # the diffusion under the keeper column (NMOS) continues: bridge to the next column
      h = c[:contact] ? w_min : 0
      h = [h, lg[side][:w]].max if lg
      h = [h, rg[side][:w]].max if rg
      x0 = lg ? lg[:x] + lg[:l] / 2 : c[:x] - edge_d
      x1 = rg ? rg[:x] - rg[:l] / 2 : c[:x] + edge_d
      x0 = [x0, c[:x] - edge_d].min if c[:contact]
      x1 = [x1, c[:x] + edge_d].max if c[:contact]
      # the part next to a gate keeps that gate's width; taller Activ steps back by Gat.d from the poly
      [[lg, :l], [rg, :r]].each do |g, s|
        next unless g
        gw = g[side][:w]
        if h > gw
          if s == :l then cv.box(ACTIV, x0, y0, x0 + gat_d, y0 + gw); x0 += gat_d
          else cv.box(ACTIV, x1 - gat_d, y0, x1, y0 + gw); x1 -= gat_d end
        end
      end
      cv.box(ACTIV, x0, y0, x1, y0 + h)
    end
  end
  return if cell[:buffer]
  # NMOS under the keeper: VSS diffusion continues from c_v to c_x
  i_keep = column_index(cols, :keeper)
  cv.box(ACTIV, cols[i_keep - 1][:x], yn0, cols[column_index(cols, :cx)][:x], yn0 + [w_min, [p['invn_w'], p['foot_w']].min].max)
end

# Gate poly from below the NMOS to above the PMOS; the keeper's and the network's end at their pads.
def draw_poly(cv, cell)
  cols, p = cell.values_at(:cols, :sizes)
  gat_c, pad_half = cell[:rules].values_at(:gat_c, :pad_half)
  yn0, pb = cell[:y].values_at(:nmos_bottom, :pmos_bottom)
  cols.each do |c|
    next unless c[:kind] == :g
    hl = c[:l] / 2
    case c[:role]
    when :bin
      cv.box(POLY, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['bufp_w'] + gat_c)
    when :bout
      cv.box(POLY, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['invp_w'] + gat_c)
    when :inv
      cv.box(POLY, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['invp_w'] + gat_c)
    when :clk
      # a footer finger without precharge ends at the poly bar joining the clock gates in R2
      top = c[:p] ? pb + p['pre_w'] + gat_c : clk_bar_top(cell)
      cv.box(POLY, c[:x] - hl, yn0 - gat_c, c[:x] + hl, top)
    when :keeper
      cv.box(POLY, c[:x] - hl, c[:pad_y] - pad_half, c[:x] + hl, pb + p['keep_w'] + gat_c)
    when :net
      cv.box(POLY, c[:x] - hl, yn0 - gat_c, c[:x] + hl, c[:pad_y] + pad_half)
    end
  end
end

# The top of the poly pad (and of the bar joining the clock gates) in R2.
def clk_bar_top(cell)
  cnt, cnt_d = cell[:rules].values_at(:cnt, :cnt_d)
  r2 = cell[:y][:r2]
  r2[0] + (r2[1] - r2[0] - cnt) / 2 + cnt + cnt_d
end

# With footer fingers the foot columns among them (VSS between) are joined by the foot bridge, a Metal1 bar
# along the top of the NMOS band, level with the tallest NMOS strap; the VSS columns under it keep their
# contacts below it.  [bottom, top] in nm.
def foot_bridge(cell)
  cnt_c, m1_a, m1_c1 = cell[:rules].values_at(:cnt_c, :m1_a, :m1_c1)
  top = cell[:y][:nmos_top] - cnt_c + m1_c1
  [top - m1_a, top]
end

# Contacts in every contacted diffusion column and the Metal1 strap over them (to a rail, a channel row or
# across the channel); bridges across breaks; the foot track; the foot bridge over the footer fingers.
def draw_contacts_and_straps(cv, cell)
  cols, foot_repeats, foot_track, row = cell.values_at(:cols, :foot_repeats, :foot_track, :row)
  fingered = cell[:clk_nf] > 1
  bridge = foot_bridge(cell)
  i_c3 = cell[:buffer] ? nil : column_index(cols, :c3)
  # the network's bridges: an inner net's two columns, joined along the foot bridge's height; a contacted
  # column between them keeps its contacts below the bar
  spans = (cell[:bridged] || []).map do |net|
    cols.each_index.select { |i| i > i_c3 && cols[i][:kind] == :d && cols[i][:n] == net }
  end
  under = spans.flat_map { |a, b| ((a + 1)...b).to_a }
  ends = spans.flatten
  grid, cnt, cnt_b, cnt_c, m1_a, m1_b, m1_c1, w_min, half_cnt =
    cell[:rules].values_at(:grid, :cnt, :cnt_b, :cnt_c, :m1_a, :m1_b, :m1_c1, :w_min, :half_cnt)
  yn0, pb, r1 = cell[:y].values_at(:nmos_bottom, :pmos_bottom, :r1)
  vss, vdd, m1pin = row.values_at(:vss, :vdd, :pin_layer)
  contacts_in = lambda do |x, ylo, yhi|
    n = [(yhi - ylo - cnt) / (cnt + cnt_b) + 1, 1].max
    span = n * cnt + (n - 1) * cnt_b
    y = snap_dn(ylo + (yhi - ylo - span) / 2, grid)
    n.times { |k| cv.box(CONT, x - half_cnt, y + k * (cnt + cnt_b), x + half_cnt, y + k * (cnt + cnt_b) + cnt) }
  end
  foot_xs = []
  cols.each_with_index do |c, i|
    # inner nets that appear once between two gates: no contact (shared diffusion)
    next unless c[:kind] == :d && c[:contact]
    x = c[:x]
    if c[:n]
      lg = cols[i - 1] && cols[i - 1][:kind] == :g && cols[i - 1][:n] ? cols[i - 1][:n][:w] : 0
      rg = cols[i + 1] && cols[i + 1][:kind] == :g && cols[i + 1][:n] ? cols[i + 1][:n][:w] : 0
      h = [lg, rg, w_min].max
      ylo = yn0 + cnt_c; yhi = yn0 + h - cnt_c
      net = c[:n]
      if net == 'VSS' && c[:role] == :cf
        yhi = [yhi, bridge[0] - cell[:rules][:m1_b] - m1_c1].min
        raise ParamError, "clk_nf=#{cell[:clk_nf]}: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= #{(2 * cnt_c + cnt + cell[:rules][:m1_b] + m1_a) / 1000.0} um)" if yhi - ylo < cnt
      end
      if under.include?(i)
        yhi = [yhi, bridge[0] - cell[:rules][:m1_b] - m1_c1].min
        raise ParamError, "net_nf=#{cell[:net_nf]}: a #{net} column under an inner net's bridge has no room for a contact (widest NMOS >= #{(2 * cnt_c + cnt + cell[:rules][:m1_b] + m1_a) / 1000.0} um)" if yhi - ylo < cnt
      end
      if ends.include?(i) && foot_repeats
        ylo = [ylo, foot_track[1] + m1_b + m1_c1].max
        raise ParamError, "net_nf=#{cell[:net_nf]}: a bridged #{net} diffusion is too narrow to clear the foot track (stack widths >= #{(foot_track[1] + m1_b + m1_c1 + cnt + cnt_c - yn0) / 1000.0} um)" if yhi - ylo < cnt
      end
      if net == 'X' && foot_repeats
        ylo = [ylo, foot_track[1] + m1_b + m1_c1].max
        raise ParamError, "an X diffusion of the network is too narrow to clear the foot track (stack widths >= #{(foot_track[1] + m1_b + m1_c1 + cnt + cnt_c - yn0) / 1000.0} um)" if yhi - ylo < cnt
      end
      contacts_in.call(x, ylo, yhi)
      sy0 = ylo - m1_c1; sy1 = yhi + m1_c1
      case net
      when 'VSS' then sy0 = vss[1] - 1
      when 'Z', 'Y' then sy1 = pb + cnt_c # joined to the PMOS strap below
      when 'X' then sy1 = r1[1]
      when 'foot'
        if i >= i_c3            # the network's foot columns share the foot track
          foot_xs << x
          sy0 = foot_track[0] if foot_repeats
        end
        sy1 = [sy1, bridge[1]].max if fingered && i <= i_c3
      end
      sy1 = [sy1, bridge[1]].max if ends.include?(i)
      cv.box(METAL1, x - m1_a / 2, sy0, x + m1_a / 2, sy1)
      cv.box(m1pin, x - m1_a / 2, sy0, x + m1_a / 2, sy1) if net == 'Z'
    end
    if c[:p]
      lg = cols[i - 1] && cols[i - 1][:kind] == :g && cols[i - 1][:p] ? cols[i - 1][:p][:w] : 0
      rg = cols[i + 1] && cols[i + 1][:kind] == :g && cols[i + 1][:p] ? cols[i + 1][:p][:w] : 0
      h = [lg, rg, w_min].max
      ylo = pb + cnt_c; yhi = pb + h - cnt_c
      contacts_in.call(x, ylo, yhi)
      sy0 = ylo - m1_c1; sy1 = yhi + m1_c1
      case c[:p]
      when 'VDD' then sy1 = vdd[0] + 1
      when 'Z', 'Y' then sy0 = yn0 + cnt_c
      when 'X' then sy0 = r1[0]
      end
      cv.box(METAL1, x - m1_a / 2, sy0, x + m1_a / 2, sy1)
      cv.box(m1pin, x - m1_a / 2, sy0, x + m1_a / 2, sy1) if c[:p] == 'Z'
    end
  end
  # bridges across breaks where both sides carry the same net
  cols.each_with_index do |c, i|
    next unless c[:kind] == :brk
    a = cols[i - 1]; b = cols[i + 1]
    next unless a[:n] == b[:n]
    ylo = yn0 + cnt_c - m1_c1
    ylo = [ylo, foot_track[1] + m1_b].max if a[:n] == 'X' && foot_repeats
    cv.box(METAL1, a[:x], ylo, b[:x], ylo + m1_a)
  end
  # the foot's strips joined along the foot track (the X contacts above keep clear of it)
  if foot_repeats
    cv.box(METAL1, foot_xs.min - m1_a / 2, foot_track[0], foot_xs.max + m1_a / 2, foot_track[1])
  end
  if fingered
    fx = cols.each_with_index.select { |c, i| c[:kind] == :d && c[:n] == 'foot' && i <= i_c3 }.map { |c, _| c[:x] }
    cv.box(METAL1, fx.min - m1_a / 2, bridge[0], fx.max + m1_a / 2, bridge[1])
  end
  spans.each { |a, b| cv.box(METAL1, cols[a][:x] - m1_a / 2, bridge[0], cols[b][:x] + m1_a / 2, bridge[1]) }
end

# Buffer: A (poly pad, contact and pin bar in R2), Y (poly bar and contact in R1), Z (pin bar in R2).
def draw_buffer_pins(cv, cell)
  cnt, cnt_d, m1_a, m1_c1, half_cnt = cell[:rules].values_at(:cnt, :cnt_d, :m1_a, :m1_c1, :half_cnt)
  r1, r2 = cell[:y].values_at(:r1, :r2)
  m1pin, m1txt = cell[:row].values_at(:pin_layer, :label_layer)
  a_pad, a_cnt_r, a_bar, y_poly, y_cnt_x, y_strap_x, z_bar =
    cell[:buffer_pins].values_at(:a_pad, :a_cnt_r, :a_bar, :y_poly, :y_cnt_x, :y_strap_x, :z_bar)
  r1b, r1h = r1[0], r1[1] - r1[0]
  r2b, r2h = r2[0], r2[1] - r2[0]
  r2c0 = r2b + (r2h - cnt) / 2
  r1c0 = r1b + (r1h - cnt) / 2
  # A: poly pad from the gate to its contact in R2, pin bar to the first track
  cv.box(POLY, a_pad[0], r2c0 - cnt_d, a_pad[1], r2c0 + cnt + cnt_d)
  cv.box(CONT, a_cnt_r - cnt, r2c0, a_cnt_r, r2c0 + cnt)
  cv.box(METAL1, a_bar[0], r2[0], a_bar[1], r2[1])
  cv.box(m1pin, a_bar[0], r2[0], a_bar[1], r2[1])
  cv.text(m1txt, 'A', (a_bar[0] + a_bar[1]) / 2, (r2[0] + r2[1]) / 2)
  # Y: poly bar over the output-stage gates, contact in R1, joined to the Y strap
  cv.box(POLY, y_poly[0], r1c0 - cnt_d, y_poly[1], r1c0 + cnt + cnt_d)
  cv.box(CONT, y_cnt_x - half_cnt, r1c0, y_cnt_x + half_cnt, r1c0 + cnt)
  cv.box(METAL1, y_strap_x - m1_a / 2, r1[0], y_cnt_x + half_cnt + m1_c1, r1[1])
  # Z: R2 bar over every Z strap, reaching a track
  cv.box(METAL1, z_bar[0], r2[0], z_bar[1], r2[1])
  cv.box(m1pin, z_bar[0], r2[0], z_bar[1], r2[1])
  cv.text(m1txt, 'Z', (z_bar[0] + z_bar[1]) / 2, (r2[0] + r2[1]) / 2)
end

# Domino: X in R1, Z and CLK in R2, the input pins in their zones.
def draw_domino_routing(cv, cell)
  cols, l, pins = cell.values_at(:cols, :l, :pins)
  grid, gat_b, cnt, cnt_d, m1_a, m1_b, m1_c1, half_cnt, pad_half =
    cell[:rules].values_at(:grid, :gat_b, :cnt, :cnt_d, :m1_a, :m1_b, :m1_c1, :half_cnt, :pad_half)
  r1, r2 = cell[:y].values_at(:r1, :r2)
  m1pin, m1txt = cell[:row].values_at(:pin_layer, :label_layer)
  r1b, r1h = r1[0], r1[1] - r1[0]
  r2b, r2h = r2[0], r2[1] - r2[0]
  i_keep = column_index(cols, :keeper)
  cvx = cols[i_keep - 1][:x]           # c_v, the shared VSS/VDD column left of the keeper
  cx = cols[column_index(cols, :cx)][:x]

  # R1: X.  Inverter gates joined by a poly bar; X contact above c_v; metal to the last X strap.
  inv_cols = cols.select { |c| c[:role] == :inv }
  r1c = r1b + r1h / 2
  cv.box(POLY, inv_cols.first[:x] - l / 2, r1c - pad_half, cvx + pad_half, r1c + pad_half)
  cv.box(CONT, cvx - half_cnt, r1c - half_cnt, cvx + half_cnt, r1c + half_cnt)
  x_ends = cols.select { |c| c[:kind] == :d && c[:contact] && (c[:n] == 'X' || c[:p] == 'X') }.map { |c| c[:x] }
  cv.box(METAL1, cvx - half_cnt - m1_c1, r1[0], x_ends.max + m1_a / 2, r1[1])

  # R2 left: Z from the leftmost Z strap to the keeper contact (left of the PMOS X strap)
  keep = cols[i_keep]
  kc_r = snap_dn(cx - m1_a / 2 - m1_b - m1_c1, grid)
  kc_l = kc_r - cnt
  r2c0 = r2b + (r2h - cnt) / 2
  cv.box(POLY, kc_l - cnt_d, keep[:pad_y] - pad_half, [kc_r + cnt_d, keep[:x] + keep[:l] / 2].max, keep[:pad_y] + pad_half)
  cv.box(CONT, kc_l, r2c0, kc_r, r2c0 + cnt)
  zx = cols.select { |c| c[:kind] == :d && c[:n] == 'Z' }.map { |c| c[:x] }
  cv.box(METAL1, zx.min - m1_a / 2, r2[0], kc_r + m1_c1, r2[1])
  cv.box(m1pin, zx.min - m1_a / 2, r2[0], kc_r + m1_c1, r2[1])
  cv.text(m1txt, 'Z', (zx.min + kc_r) / 2, (r2[0] + r2[1]) / 2)

  # R2 right: CLK contact and pin bar
  clk_x = cols[column_index(cols, :clk)][:x]
  clk_cnt_l, clk_pad_r, (clk_bar_l, clk_bar_r) = cell[:clk_pin].values_at(:cnt_l, :pad_r, :bar)
  cv.box(POLY, clk_x - l / 2, r2c0 - cnt_d, clk_pad_r, r2c0 + cnt + cnt_d)   # joins every clock gate
  cv.box(CONT, clk_cnt_l, r2c0, clk_cnt_l + cnt, r2c0 + cnt)
  cv.box(METAL1, clk_bar_l, r2[0], clk_bar_r, r2[1])
  cv.box(m1pin, clk_bar_l, r2[0], clk_bar_r, r2[1])
  cv.text(m1txt, 'CLK', (clk_bar_l + clk_bar_r) / 2, (r2[0] + r2[1]) / 2)

  # input pins: a pad and contact on every gate of the input, one bar joining them
  pins.each do |pn|
    yc = (pn[:y0] + pn[:y1]) / 2
    pn[:gxs].each do |gx|
      cv.box(POLY, gx - pad_half, yc - pad_half, gx + pad_half, yc + pad_half)
      cv.box(CONT, gx - half_cnt, yc - half_cnt, gx + half_cnt, yc + half_cnt)
    end
    # neighbouring pads of one input closer than Gat.b: one poly pad (no other gate lies between them)
    pn[:gxs].each_cons(2) do |xa, xb|
      cv.box(POLY, xa, yc - pad_half, xb, yc + pad_half) if xb - xa - 2 * pad_half < gat_b
    end
    cv.box(METAL1, pn[:x0], pn[:y0], pn[:x1], pn[:y1])
    cv.box(m1pin, pn[:x0], pn[:y0], pn[:x1], pn[:y1])
    cv.text(m1txt, pn[:net], (pn[:x0] + pn[:x1]) / 2, yc)
  end
end
