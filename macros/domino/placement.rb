# Stage: x placement of the columns, left to right at the tightest legal pitch, and (after the pins) the
# cell width in sites.
require_relative 'refusal'
require_relative 'lengths'

def place_columns(cell)
  cols = cell[:cols]
  grid, gat_b, gat_d, act_b, cnt_c, cnt_f, m1_a, m1_b, psd_c, w_min, half_cnt, pad_half, edge_d =
    cell[:rules].values_at(:grid, :gat_b, :gat_d, :act_b, :cnt_c, :cnt_f, :m1_a, :m1_b, :psd_c, :w_min,
                           :half_cnt, :pad_half, :edge_d)
  # Diffusion height of column i on one side: a contacted column is at least w_min tall.
  gate_w = ->(j, side) { (j >= 0 && cols[j] && cols[j][:kind] == :g && cols[j][side]) ? cols[j][side][:w] : 0 }
  col_h = lambda do |i, side|
    c = cols[i]
    return 0 unless c[:kind] == :d && c[side]
    [c[:contact] ? w_min : 0, gate_w.call(i - 1, side), gate_w.call(i + 1, side)].max
  end
  # Contact to gate: Cnt.f, or Gat.d + Cnt.c where the Activ steps down to a narrower gate (dogbone).
  dg_gap = lambda do |di, gi|
    stepped = %i[n p].any? { |s| cols[gi][s] && col_h.call(di, s) > cols[gi][s][:w] }
    stepped ? [cnt_f, gat_d + cnt_c].max : cnt_f
  end
  dist_dg = ->(len, gap = cnt_f) { half_cnt + gap + len / 2 }
  unc_pitch = ->(la, lb) { [gat_b + (la + lb) / 2, pad_half + gat_b + [la, lb].max / 2].max }
  # the cell's edges: half the spacing rule of each layer, so abutted cells keep it
  margins = { act: snap_up([act_b / 2, psd_c - cell[:row][:psd_ext]].max, grid), m1: snap_up(m1_b / 2, grid),
              poly: snap_up(gat_b / 2, grid) }
  x = [margins[:act] + edge_d, margins[:m1] + m1_a / 2].max
  cols.each_with_index do |c, i|
    if i == 0
      c[:x] = snap_up(x, grid)
      next
    end
    prev = cols[i - 1]
    c[:x] = case [prev[:kind], c[:kind]]
            when [:d, :g] then prev[:x] && prev[:x] + dist_dg.call(c[:l], dg_gap.call(i - 1, i))
            when [:g, :d]
              if c[:contact] || cols[i + 1].nil? || cols[i + 1][:kind] != :g
                prev[:x] + dist_dg.call(prev[:l], dg_gap.call(i, i - 1))
              else
                nil # uncontacted inner diffusion: placed by the gate pitch below
              end
            when [:d, :brk] then prev[:x] + edge_d + act_b
            when [:brk, :d] then prev[:x] + edge_d
            end
    if c[:kind] == :g && prev[:kind] == :d && prev[:x].nil?
      # two gates of one series stack: one width (params.rb check_stack_widths), so no Activ step between them
      g0 = cols[i - 2]
      c[:x] = g0[:x] + unc_pitch.call(g0[:l], c[:l])
      prev[:x] = (g0[:x] + c[:x]) / 2
    end
    c[:x] = snap_up(c[:x], grid) if c[:x]
  end
  cell[:margins] = margins
end

# The width in whole sites: the rightmost column, pin bar or poly pad plus its margin.
def fit_width(cell)
  cols, pins, margins = cell.values_at(:cols, :pins, :margins)
  m1_a, pad_half, edge_d = cell[:rules].values_at(:m1_a, :pad_half, :edge_d)
  site = cell[:row][:site]
  right = 0
  cols.each do |c|
    next unless c[:x]
    right = [right, c[:x] + edge_d + margins[:act], c[:x] + m1_a / 2 + margins[:m1]].max if c[:kind] == :d
    right = [right, c[:x] + c[:l] / 2 + margins[:poly]].max if c[:kind] == :g
  end
  pins.each { |pn| right = [right, pn[:x1] + margins[:m1], pn[:gxs].max + pad_half + margins[:poly]].max }
  if cell[:buffer]
    bp = cell[:buffer_pins]
    right = [right, bp[:z_bar][1] + margins[:m1], bp[:y_poly][1] + margins[:poly]].max
  else
    clk = cell[:clk_pin]
    right = [right, clk[:bar][1] + margins[:m1], clk[:pad_r] + margins[:poly]].max
  end
  nsites = (right + site - 1) / site
  raise ParamError, "cell needs #{nsites} sites, more than max_sites=#{cell[:max_sites]}" if nsites > cell[:max_sites]
  cell[:sites] = nsites
  cell[:width] = nsites * site
end
