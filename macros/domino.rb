# domino.rb -- draws one footed domino cell for IHP SG13G2 in a single 0.48 um-site row.
#
#   klayout -b -r macros/domino.rb -rd facts=build/rowfacts.json -rd rules=<kit rules json> \
#           -rd cell=dom_and2_1 -rd network='A*B' -rd out=build/dom_and2_1/dom_and2_1.gds [-rd key=value ...]
#
# The cell:  precharge PMOS (CLK) and keeper PMOS (gate Z) pull the dynamic node X up; the pull-down network
# of the inputs sits on a footer NMOS (CLK) to VSS; a static inverter drives Z from X.
#
# Floor plan (left to right): output inverter fingers | keeper | precharge over footer | pull-down network.
# Channel rows between NMOS and PMOS: R1 carries X, R2 carries Z (left) and the CLK pin (right).
# Input pins sit in two staggered zones above the network, where there is no PMOS.
# Row facts (site, rails, ties, wells, implants) come from the facts file measured on the kit's own cells;
# design rules from the kit DRC deck's own rule file.  Nothing is written if any parameter is out of range.
require 'json'

class ParamError < StandardError; end

def fail!(msg)
  $stderr.puts "domino.rb: ERROR: #{msg}"
  exit 2
end

# ------------------------------------------------------------------ parameters
# Batch mode (-rd batch=<json list of parameter sets>): one KLayout start for many cells; each set stands
# alone (its own out, cell and sizes), only facts, layers and rules are shared.
SHARED = %w[facts layers rules].freeze
$item = nil

def param(name, default = nil)
  v = if $item.nil? || SHARED.include?(name)
        eval("$#{name}")   # -rd name=value defines the global $name
      else
        $item[name]
      end
  v.nil? ? default : v
end

def num(name, default)
  v = param(name, nil)
  return default if v.nil? || v.to_s.empty?
  Float(v) rescue raise ParamError, "#{name}=#{v.inspect} is not a number"
end

def int_param(name, default)
  v = param(name, nil)
  return default if v.nil? || v.to_s.empty?
  Integer(v, 10) rescue raise ParamError, "#{name}=#{v.inspect} is not a whole number"
end

# ------------------------------------------------------------------ network expression
# expr := term ('+' term)* ; term := factor ('*' factor)* ; factor := NAME | '(' expr ')'
class NetParser
  def initialize(text)
    @toks = text.scan(/[A-Za-z_][A-Za-z0-9_]*|[()+*]|\S/)
    @pos = 0
  end

  def parse
    raise ParamError, "network is empty" if @toks.empty?
    e = expr
    raise ParamError, "network: unexpected '#{@toks[@pos]}' at token #{@pos + 1}" if @pos < @toks.size
    e
  end

  def peek; @toks[@pos]; end
  def take; t = @toks[@pos]; @pos += 1; t; end

  def expr
    items = [term]
    while peek == '+'
      take
      items << term
    end
    items.size == 1 ? items[0] : [:par, items]
  end

  def term
    items = [factor]
    while peek == '*'
      take
      items << factor
    end
    items.size == 1 ? items[0] : [:ser, items]
  end

  def factor
    t = take
    raise ParamError, "network: expression ends too early" if t.nil?
    if t == '('
      e = expr
      raise ParamError, "network: missing ')'" unless take == ')'
      e
    elsif t =~ /\A[A-Za-z_]\w*\z/
      [:in, t]
    else
      raise ParamError, "network: unexpected '#{t}'"
    end
  end
end

def collect_inputs(e, acc = [])
  if e[0] == :in then acc << e[1] else e[1].each { |c| collect_inputs(c, acc) } end
  acc
end

# Transistors of the pull-down network between nets top and bot: [gate, net_a, net_b]
def build_edges(e, top, bot, edges, counter)
  case e[0]
  when :in
    edges << [e[1], top, bot]
  when :par
    e[1].each { |c| build_edges(c, top, bot, edges, counter) }
  when :ser
    nets = [top]
    (e[1].size - 1).times { counter[0] += 1; nets << "n#{counter[0]}" }
    nets << bot
    e[1].each_with_index { |c, i| build_edges(c, nets[i], nets[i + 1], edges, counter) }
  end
  edges
end

# Order the transistors into diffusion strips, starting at 'foot' (shared with the footer's drain).
# Each strip is a trail: neighbours share a diffusion.  Between strips there is a break; if both sides of a
# break are the same net they are bridged locally.  X and foot may appear anywhere (they have routing rows);
# every internal net must appear once, or twice side by side across a break.  Among legal orders the one
# with the fewest breaks wins, then the narrowest; ties keep the first found, so the result is deterministic.
def order_network(edges)
  best = nil
  n = edges.size
  used = Array.new(n, false)
  seq = []   # items: [:d, net] [:g, edge_index] [:brk]
  search = lambda do |cur, count|
    if count == n
      cost = chain_cost(seq, edges)
      best = [cost, seq.dup] if cost && (best.nil? || (cost <=> best[0]) < 0)
      return
    end
    cont = (0...n).select { |i| !used[i] && (edges[i][1] == cur || edges[i][2] == cur) }
    cont.each do |i|
      other = edges[i][1] == cur ? edges[i][2] : edges[i][1]
      used[i] = true
      seq.push([:g, i], [:d, other])
      search.call(other, count + 1)
      seq.pop(2)
      used[i] = false
    end
    return unless cont.empty? || n <= 6   # breaks only where needed, or anywhere for small networks
    (0...n).each do |i|
      next if used[i]
      [edges[i][1], edges[i][2]].uniq.each do |start|
        next if start == cur && !cont.empty?
        other = edges[i][1] == start ? edges[i][2] : edges[i][1]
        used[i] = true
        seq.push([:brk], [:d, start], [:g, i], [:d, other])
        search.call(other, count + 1)
        seq.pop(4)
        used[i] = false
      end
    end
  end
  seq.push([:d, 'foot'])
  search.call('foot', 0)
  best && best[1]
end

# [breaks, contacted columns] or nil when an internal net would need a routing row.
def chain_cost(seq, edges)
  occ = Hash.new { |h, k| h[k] = [] }
  seq.each_with_index { |it, i| occ[it[1]] << i if it[0] == :d }
  occ.each do |net, idx|
    next if net == 'X' || net == 'foot'
    next if idx.size == 1 && seq[idx[0] - 1] && seq[idx[0] - 1][0] == :g && seq[idx[0] + 1]
    # twice, side by side across one break: d brk d
    next if idx.size == 2 && idx[1] - idx[0] == 2 && seq[idx[0] + 1][0] == :brk
    return nil
  end
  breaks = seq.count { |it| it[0] == :brk }
  contacted = occ.sum { |net, idx| (net == 'X' || net == 'foot') ? idx.size : 0 }
  [breaks, contacted]
end

# ------------------------------------------------------------------ geometry helpers (all in nm)
def nm(um); (um * 1000.0).round; end

$grid = 5
def snap_up(v); ((v + $grid - 1) / $grid) * $grid; end
def snap_dn(v); (v / $grid) * $grid; end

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

# ------------------------------------------------------------------ main
def main
  facts_path = param('facts') or raise ParamError, "facts=<row facts json> is required"
  rules_path = param('rules') or raise ParamError, "rules=<kit rule json> is required"
  layers_path = param('layers') or raise ParamError, "layers=<layer table json> is required"
  out = param('out') or raise ParamError, "out=<gds path> is required"
  cellname = param('cell') or raise ParamError, "cell=<name> is required"
  raise ParamError, "cell=#{cellname}: use letters, digits and _ only" unless cellname =~ /\A[A-Za-z_]\w*\z/

  f = JSON.parse(File.read(facts_path))
  r = JSON.parse(File.read(rules_path))['drc_rules']
  layers = JSON.parse(File.read(layers_path))
  $grid = nm(r['grid'])
  rule = ->(k) { nm(r.fetch(k) { raise "rule #{k} missing from #{rules_path}" }) }

  # ---- rules (nm)
  gat_a = rule['Gat_a']; gat_b = rule['Gat_b']; gat_c = rule['Gat_c']; gat_d = rule['Gat_d']
  act_b = rule['Act_b']; cnt = rule['Cnt_a']; cnt_b = rule['Cnt_b']; cnt_c = rule['Cnt_c']
  cnt_d = rule['Cnt_d']; cnt_e = rule['Cnt_e']; cnt_f = rule['Cnt_f']
  m1_a = rule['M1_a']; m1_b = rule['M1_b']; m1_c1 = rule['M1_c1']; m1_area = (r['M1_d'] * 1e6).round
  nw_c = rule['NW_c']; nw_d = rule['NW_d']; psd_i = rule['pSD_i']
  act_d = (r['Act_d'] * 1e6).round

  # ---- row facts (nm)
  site = nm(f['site_w']); row_h = nm(f['row_h'])
  vss = f['vss_rail'].map { |v| nm(v) }; vdd = f['vdd_rail'].map { |v| nm(v) }
  nwell_y = f['nwell_y'].map { |v| nm(v) }; nwell_ext = nm(f['nwell_ext'])
  psd_y = f['psd_y'].map { |v| nm(v) }; psd_ext = nm(f['psd_ext'])
  ptap_y = f['ptap_y'].map { |v| nm(v) }; ptap_psd_y = f['ptap_psd_y'].map { |v| nm(v) }
  ntap_y = f['ntap_y'].map { |v| nm(v) }
  tie_pitch = nm(f['tie_pitch']); tie_x0 = nm(f['tie_x0']); tie = nm(f['tie_size'])
  m2_pitch = nm(f['m2_pitch']); m2_off = nm(f['m2_offset'])
  via_w = nm(f['via1_m1'][1]); via_l = nm(f['via1_m1'][0])   # Metal1 of Via1: 0.21 x 0.29

  # ---- cell parameters
  # kind=buffer: the static clock buffer (input A, a one-finger inverter to Y, an inv_nf-finger inverter to Z)
  buffer = case (param('kind') || 'domino') when 'domino' then false when 'buffer' then true
           else raise ParamError, "kind=#{param('kind')}: domino or buffer" end
  network = buffer ? 'A' : (param('network') or raise ParamError, "network=<expression> is required, e.g. network='A*B'")
  tree = NetParser.new(network).parse
  used = collect_inputs(tree)
  inputs = (param('inputs') || used.uniq.join(',')).split(',').map(&:strip)
  inputs.each { |i| raise ParamError, "inputs: '#{i}' is not a pin name (A, B, C ...)" unless i =~ /\A[A-Z][A-Z0-9]*\z/ }
  reserved = %w[CLK Z X VDD VSS]
  (inputs & reserved).each { |i| raise ParamError, "inputs: '#{i}' is a reserved net name (#{reserved.join(' ')})" }
  used.each { |i| raise ParamError, "network: unknown input '#{i}' (inputs are #{inputs.join(',')})" unless inputs.include?(i) }
  (inputs - used).each { |i| raise ParamError, "inputs: '#{i}' is not used in the network" }
  raise ParamError, "network: #{inputs.size} inputs (limit 1..8)" if inputs.size > 8

  l = nm(num('l', 0.13))
  defaults = { 'stack_w' => 0.74, 'foot_w' => 0.74, 'pre_w' => 0.64, 'keep_w' => 0.15, 'keep_l' => 0.26,
               'invn_w' => 0.42, 'invp_w' => 0.56 }
  p = {}
  defaults.each { |k, v| p[k] = nm(num(k, v)) }
  stack_w = {}
  inputs.each { |i| stack_w[i] = nm(num("w_#{i}", p['stack_w'] / 1000.0)) }
  inv_nf = int_param('inv_nf', 2)
  max_sites = int_param('max_sites', 40)
  if buffer
    stack_w = {}
    p['bufn_w'] = nm(num('bufn_w', 0.42)); p['bufp_w'] = nm(num('bufp_w', 0.56))
  end

  # ---- checks on sizes (each names the parameter and its limit)
  w_min = cnt + 2 * cnt_c                            # a contacted diffusion column
  keep_min = nm(0.15)                                # model minimum; the keeper is drawn as a dogbone
  raise ParamError, "l=#{l / 1000.0} below Gat.a #{gat_a / 1000.0} um" if l < gat_a
  raise ParamError, "keep_l=#{p['keep_l'] / 1000.0} below Gat.a #{gat_a / 1000.0} um" if p['keep_l'] < gat_a
  { 'foot_w' => p['foot_w'], 'pre_w' => p['pre_w'], 'invn_w' => p['invn_w'], 'invp_w' => p['invp_w'] }
    .merge(buffer ? { 'bufn_w' => p['bufn_w'], 'bufp_w' => p['bufp_w'] } : {})
    .merge(stack_w.map { |i, w| ["w_#{i}", w] }.to_h).each do |k, w|
    raise ParamError, "#{k}=#{w / 1000.0} um is under the contacted minimum #{w_min / 1000.0} um" if w < w_min
  end
  raise ParamError, "keep_w=#{p['keep_w'] / 1000.0} um is under the model minimum #{keep_min / 1000.0} um" if p['keep_w'] < keep_min
  (p.to_a + stack_w.map { |i, w| ["w_#{i}", w] } + [['l', l]]).each do |k, v|
    raise ParamError, "#{k}=#{v / 1000.0} um is off the #{$grid / 1000.0} um grid" if v % $grid != 0
  end
  [['l', l], ['keep_l', p['keep_l']]].each do |k, v|
    raise ParamError, "#{k}=#{v / 1000.0} um: gate lengths must be a multiple of #{2 * $grid / 1000.0} um (both gate edges on grid)" if v % (2 * $grid) != 0
  end
  raise ParamError, "inv_nf=#{inv_nf}: output inverter fingers must be 1..8" unless (1..8).include?(inv_nf)
  raise ParamError, "keep_w=#{p['keep_w'] / 1000.0} um must not exceed pre_w and invp_w (keeper is the weak device)" if p['keep_w'] > [p['pre_w'], p['invp_w']].min

  # ---- vertical plan
  half_cnt = cnt / 2
  pad_half = half_cnt + cnt_d                        # poly landing pad around a gate contact
  yn0 = [ptap_y[1] + act_b, ptap_y[1] + gat_d + gat_c, ptap_psd_y[1] + rule['pSD_j']].max
  wn_max = buffer ? [p['invn_w'], p['bufn_w']].max : ([p['foot_w'], p['invn_w']] + stack_w.values).max
  wp_max = buffer ? [p['invp_w'], p['bufp_w']].max : [p['pre_w'], p['invp_w'], p['keep_w']].max
  nt = yn0 + wn_max
  r1h = m1_a
  r1b = snap_up([nt - cnt_c + m1_c1 + m1_b, nt + gat_d + cnt_d - (r1h - cnt) / 2].max)
  r2h = via_w
  r2b = snap_up([r1b + r1h + m1_b,
                 r1b + (r1h + cnt) / 2 + cnt_d + gat_b + cnt_d - (r2h - cnt) / 2].max)
  pb = snap_up([nwell_y[0] + nw_c, psd_y[0] + psd_i, r2b + r2h + m1_b + m1_c1 - cnt_c,
                r2b + (r2h + cnt) / 2 + cnt_d + gat_d].max)
  pt_limit = [psd_y[1] - psd_i, ntap_y[0] - act_b, ntap_y[0] - gat_d - gat_c].min
  nt_limit = nwell_y[0] - nw_d
  if nt > nt_limit
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um: NMOS top #{nt / 1000.0} um passes the NWell spacing limit #{nt_limit / 1000.0} um (limit #{(nt_limit - yn0) / 1000.0} um)"
  end
  if pb + wp_max > pt_limit
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um + widest PMOS #{wp_max / 1000.0} um do not fit the row: " \
                      "their sum must be at most #{(pt_limit - pb + wn_max) / 1000.0} um"
  end
  zone_h = [nm(0.36), snap_up((m1_area + via_w - 1) / via_w)].max
  zone_h = [zone_h, via_l].max
  za_b = r2b + r2h + m1_b
  zb_b = za_b + zone_h + m1_b
  if !buffer && zb_b + zone_h > vdd[0] - m1_b
    raise ParamError, "widest NMOS #{wn_max / 1000.0} um leaves no room for the input pins (limit #{(wn_max - (zb_b + zone_h - vdd[0] + m1_b)) / 1000.0} um)"
  end
  # the rail is wider than M1.e_w over a long run: the foot track keeps the wide-metal spacing M1.e
  foot_track = [vss[1] + rule['M1_e'], vss[1] + rule['M1_e'] + m1_a]

  # ---- network order
  edges = build_edges(tree, 'X', 'foot', [], [0])
  seq = buffer ? [[:d, 'foot']] : order_network(edges)
  raise ParamError, "network '#{network}' has no single-row order in this template (an inner net would need its own track)" unless seq
  foot_repeats = seq.count { |it| it == [:d, 'foot'] } > 1

  # ---- columns: each is {kind: :d or :g, x:, n: {...}, p: {...}}
  # Diffusion columns: net names for NMOS / PMOS (nil = no diffusion), contacted flags.
  cols = []
  add_d = ->(nnet, pnet, opts = {}) { cols << { kind: :d, n: nnet, p: pnet }.merge(opts) }
  add_g = ->(ng, pg, len, opts = {}) { cols << { kind: :g, n: ng, p: pg, l: len }.merge(opts) }
  if buffer
    # S | A | Y  break  S | Y | Z | Y | S ...   (S: VSS below, VDD above; Y and Z join across the channel)
    add_d.call('VSS', 'VDD', contact: true, role: :s0)
    add_g.call({ gate: 'A', w: p['bufn_w'] }, { gate: 'A', w: p['bufp_w'] }, l, role: :bin)
    add_d.call('Y', 'Y', contact: true, role: :y)
    cols << { kind: :brk }
    add_d.call('VSS', 'VDD', contact: true)
    inv_nf.times do |k|
      add_g.call({ gate: 'Y', w: p['invn_w'] }, { gate: 'Y', w: p['invp_w'] }, l, role: :bout)
      add_d.call(k.even? ? 'Z' : 'VSS', k.even? ? 'Z' : 'VDD', contact: true)
    end
  end
  inv_n = { gate: 'X', w: p['invn_w'] }; inv_p = { gate: 'X', w: p['invp_w'] }
  start_z = inv_nf.odd?
  add_d.call(start_z ? 'Z' : 'VSS', start_z ? 'Z' : 'VDD', contact: true) unless buffer
  (buffer ? 0 : inv_nf).times do |k|
    add_g.call(inv_n, inv_p, l, role: :inv)
    z = start_z ? k.even? : k.odd?
    add_d.call(z ? 'VSS' : 'Z', z ? 'VDD' : 'Z', contact: true)
  end
  # cols.last is the shared VSS/VDD column c_v (keeper source, X poly contact sits above it in R1)
  unless buffer
    add_g.call(nil, { gate: 'Z', w: p['keep_w'] }, p['keep_l'], role: :keeper)
    add_d.call('VSS', 'X', contact: true, role: :cx)
    add_g.call({ gate: 'CLK', w: p['foot_w'] }, { gate: 'CLK', w: p['pre_w'] }, l, role: :clk)
    add_d.call('foot', 'VDD', contact: true, role: :c3)
  end
  seq[1..-1].each do |it|
    case it[0]
    when :g
      e = edges[it[1]]
      add_g.call({ gate: e[0], w: stack_w[e[0]] }, nil, l, role: :net)
    when :d
      net = it[1]
      single = (net != 'X' && net != 'foot')
      add_d.call(net, nil, contact: !single, role: :netd)
    when :brk
      cols << { kind: :brk }
    end
  end

  # ---- x placement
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
  edge_d = half_cnt + cnt_c                   # contact centre to Activ end
  margin_act = snap_up([act_b / 2, rule['pSD_c'] - psd_ext].max); margin_m1 = snap_up(m1_b / 2); margin_poly = snap_up(gat_b / 2)
  x = [margin_act + edge_d, margin_m1 + m1_a / 2].max
  cols.each_with_index do |c, i|
    if i == 0
      c[:x] = snap_up(x)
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
      g0 = cols[i - 2]
      wa = g0[:n] && g0[:n][:w]; wb = c[:n] && c[:n][:w]
      pitch = unc_pitch.call(g0[:l], c[:l])
      # unequal widths: room for the Activ step clear of both gates
      pitch = [pitch, (g0[:l] + c[:l]) / 2 + 2 * gat_d + nm(0.15)].max if wa != wb
      c[:x] = g0[:x] + pitch
      prev[:x] = (g0[:x] + c[:x]) / 2
    end
    c[:x] = snap_up(c[:x]) if c[:x]
  end

  ci = ->(role) { cols.index { |c| c[:role] == role } }
  if buffer
    # A: contact in R2 left of the Y strap, its bar reaching the first Metal2 track inside the cell.
    # Y: contact in R1 right of the A gate, on a poly bar over every output-stage gate.
    pins = []
    ga = cols[ci.call(:bin)]; yc = cols[ci.call(:y)]
    t_a = m2_off + (((margin_m1 + via_l / 2 - m2_off).to_f / m2_pitch).ceil) * m2_pitch
    a_cnt_r = yc[:x] - m1_a / 2 - m1_b - m1_c1
    short = t_a + via_l / 2 - (a_cnt_r + m1_c1)
    cols.each { |c| c[:x] += snap_up(short) if c[:x] } if short > 0
    a_cnt_r = yc[:x] - m1_a / 2 - m1_b - m1_c1
    a_bar = [[t_a - via_l / 2, a_cnt_r - cnt - m1_c1].min, a_cnt_r + m1_c1]
    a_bar[0] = [a_bar[0], a_bar[1] - snap_up((m1_area + r2h - 1) / r2h)].min
    a_pad = [a_cnt_r - cnt - cnt_d, [a_cnt_r + cnt_d, ga[:x] + l / 2].max]
    outs = cols.select { |c| c[:role] == :bout }
    y_cnt_x = snap_up([ga[:x] + l / 2 + gat_b + pad_half, yc[:x] + m1_a / 2 + m1_b].max)
    y_poly = [y_cnt_x - pad_half, outs.last[:x] + l / 2]
    zx = cols.select { |c| c[:kind] == :d && c[:n] == 'Z' }.map { |c| c[:x] }
    z_bar = [zx.min - m1_a / 2, zx.max + m1_a / 2]
    t_z = m2_off + (((z_bar[0] + via_l / 2 - m2_off).to_f / m2_pitch).ceil) * m2_pitch
    z_bar[1] = snap_up([z_bar[1], t_z + via_l / 2, z_bar[0] + snap_up((m1_area + r2h - 1) / r2h)].max)
  else
  i_cx = ci.call(:cx); i_clk = ci.call(:clk); i_c3 = ci.call(:c3); i_keep = ci.call(:keeper)
  i_cv = i_keep - 1
  cx = cols[i_cx][:x]

  # CLK landing in R2, right of the PMOS X strap; the first network gate keeps Gat.b from its poly pad.
  clk = cols[i_clk]
  clk_bar_l = cx + m1_a / 2 + m1_b
  clk_cnt_l = snap_up([clk_bar_l + m1_c1, clk[:x] - half_cnt].max)
  clk_pad_r = clk_cnt_l + cnt + cnt_d
  first_net_g = cols[(i_c3 + 1)..-1].find { |c| c[:kind] == :g }
  if first_net_g
    # ... and its pin contact, which may sit level with the PMOS band, keeps Cnt.e from the PMOS Activ
    need = [clk_pad_r + gat_b + first_net_g[:l] / 2,
            cols[i_c3][:x] + edge_d + [cnt_e + half_cnt, gat_d + pad_half].max].max
    shift = need - first_net_g[:x]
    if shift > 0
      cols[(i_c3 + 1)..-1].each { |c| c[:x] += snap_up(shift) if c[:x] }
    end
  end

  # ---- pins above the network: two zones, each bar reaches a Metal2 track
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
      cols[ih..-1].each { |c| c[:x] += snap_up(gap) if c[:x] }
      mid = cols[ih - 1]
      mid[:x] = snap_up((g[:x] + h[:x]) / 2) if mid[:kind] == :d && !mid[:contact]
    end
  end
  zone_last = { a: nil, b: nil }
  pins = []
  wmin = snap_up((m1_area + zone_h - 1) / zone_h)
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
      bl = snap_dn(bl); br = snap_up(br)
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

  # ---- CLK pin bar in R2: from the contact to the first Metal2 track it can cover
  clk_bar_r = clk_cnt_l + cnt + m1_c1
  t = m2_off + (((clk_bar_l + via_l / 2 - m2_off).to_f / m2_pitch).ceil) * m2_pitch
  clk_bar_r = [clk_bar_r, t + via_l / 2, clk_bar_l + snap_up((m1_area + r2h - 1) / r2h)].max
  clk_bar_r = snap_up(clk_bar_r)
  end

  # ---- cell width
  right = 0
  cols.each do |c|
    next unless c[:x]
    right = [right, c[:x] + edge_d + margin_act, c[:x] + m1_a / 2 + margin_m1].max if c[:kind] == :d
    right = [right, c[:x] + c[:l] / 2 + margin_poly].max if c[:kind] == :g
  end
  pins.each { |pn| right = [right, pn[:x1] + margin_m1, pn[:gxs].max + pad_half + margin_poly].max }
  right = buffer ? [right, z_bar[1] + margin_m1, y_poly[1] + margin_poly].max
                 : [right, clk_bar_r + margin_m1, clk_pad_r + margin_poly].max
  nsites = (right + site - 1) / site
  raise ParamError, "cell needs #{nsites} sites, more than max_sites=#{max_sites}" if nsites > max_sites
  wcell = nsites * site

  # ================================================================== drawing
  layout = RBA::Layout.new
  layout.dbu = 0.001
  top = layout.create_cell(cellname)
  cv = Canvas.new(layout, top, layers)
  act = 'Activ.drawing'; poly = 'GatPoly.drawing'; cont = 'Cont.drawing'; m1 = 'Metal1.drawing'
  m1pin = f['pin_layer']; m1txt = f['label_layer']

  cv.box(f['boundary_layer'], 0, 0, wcell, row_h)
  # rails, ties, wells, implants -- all from the measured row facts
  [[vss, 'VSS'], [vdd, 'VDD']].each do |(y0, y1), net|
    cv.box(m1, 0, y0, wcell, y1); cv.box(m1pin, 0, y0, wcell, y1)
    cv.text(m1txt, net, wcell / 2, (y0 + y1) / 2)
  end
  cv.box(act, 0, ptap_y[0], wcell, ptap_y[1])
  cv.box(act, 0, ntap_y[0], wcell, ntap_y[1])
  cv.box('pSD.drawing', -psd_ext, ptap_psd_y[0], wcell + psd_ext, ptap_psd_y[1])
  cv.box('pSD.drawing', -psd_ext, psd_y[0], wcell + psd_ext, psd_y[1])
  cv.box('NWell.drawing', -nwell_ext, nwell_y[0], wcell + nwell_ext, nwell_y[1])
  xt = tie_x0
  while xt + tie <= wcell
    [ptap_y, ntap_y].each { |ty| cv.box(cont, xt, (ty[0] + ty[1] - tie) / 2, xt + tie, (ty[0] + ty[1] + tie) / 2) }
    xt += tie_pitch
  end

  # ---- diffusion: gate regions + terminal regions, per side
  # NMOS bottom-aligned at yn0, PMOS bottom-aligned at pb.
  sides = { n: yn0, p: pb }
  sides.each do |side, y0|
    cols.each_with_index do |c, i|
      next unless c[:kind] == :g && c[side]
      w = c[side][:w]
      cv.box(act, c[:x] - c[:l] / 2, y0, c[:x] + c[:l] / 2, y0 + w)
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
          if s == :l then cv.box(act, x0, y0, x0 + gat_d, y0 + gw); x0 += gat_d
          else cv.box(act, x1 - gat_d, y0, x1, y0 + gw); x1 -= gat_d end
        end
      end
      cv.box(act, x0, y0, x1, y0 + h)
    end
  end
  # NMOS under the keeper: VSS diffusion continues from c_v to c_x
  cv.box(act, cols[i_cv][:x], yn0, cols[i_cx][:x], yn0 + [w_min, [p['invn_w'], p['foot_w']].min].max) unless buffer

  # ---- poly
  cols.each do |c|
    next unless c[:kind] == :g
    hl = c[:l] / 2
    case c[:role]
    when :bin
      cv.box(poly, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['bufp_w'] + gat_c)
    when :bout
      cv.box(poly, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['invp_w'] + gat_c)
    when :inv
      cv.box(poly, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['invp_w'] + gat_c)
    when :clk
      cv.box(poly, c[:x] - hl, yn0 - gat_c, c[:x] + hl, pb + p['pre_w'] + gat_c)
    when :keeper
      c[:pad_y] = r2b + r2h / 2
      cv.box(poly, c[:x] - hl, c[:pad_y] - pad_half, c[:x] + hl, pb + p['keep_w'] + gat_c)
    when :net
      cv.box(poly, c[:x] - hl, yn0 - gat_c, c[:x] + hl, c[:pad_y] + pad_half)
    end
  end

  # ---- contacts in diffusion columns, straps
  contacts_in = lambda do |x, ylo, yhi|
    n = [(yhi - ylo - cnt) / (cnt + cnt_b) + 1, 1].max
    span = n * cnt + (n - 1) * cnt_b
    y = snap_dn(ylo + (yhi - ylo - span) / 2)
    n.times { |k| cv.box(cont, x - half_cnt, y + k * (cnt + cnt_b), x + half_cnt, y + k * (cnt + cnt_b) + cnt) }
  end
  r1 = [r1b, r1b + r1h]; r2 = [r2b, r2b + r2h]
  foot_xs = []
  cols.each_with_index do |c, i|
    next unless c[:kind] == :d && c[:contact]
    x = c[:x]
    if c[:n]
      lg = cols[i - 1] && cols[i - 1][:kind] == :g && cols[i - 1][:n] ? cols[i - 1][:n][:w] : 0
      rg = cols[i + 1] && cols[i + 1][:kind] == :g && cols[i + 1][:n] ? cols[i + 1][:n][:w] : 0
      h = [lg, rg, w_min].max
      ylo = yn0 + cnt_c; yhi = yn0 + h - cnt_c
      net = c[:n]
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
        foot_xs << x
        sy0 = foot_track[0] if foot_repeats
      end
      cv.box(m1, x - m1_a / 2, sy0, x + m1_a / 2, sy1)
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
      cv.box(m1, x - m1_a / 2, sy0, x + m1_a / 2, sy1)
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
    cv.box(m1, a[:x], ylo, b[:x], ylo + m1_a)
  end
  # inner nets that appear once between two gates: no contact (shared diffusion)
  if foot_repeats
    cv.box(m1, foot_xs.min - m1_a / 2, foot_track[0], foot_xs.max + m1_a / 2, foot_track[1])
  end

  if buffer
    r2c0 = r2b + (r2h - cnt) / 2
    r1c0 = r1b + (r1h - cnt) / 2
    # A: poly pad from the gate to its contact in R2, pin bar to the first track
    cv.box(poly, a_pad[0], r2c0 - cnt_d, a_pad[1], r2c0 + cnt + cnt_d)
    cv.box(cont, a_cnt_r - cnt, r2c0, a_cnt_r, r2c0 + cnt)
    cv.box(m1, a_bar[0], r2[0], a_bar[1], r2[1])
    cv.box(m1pin, a_bar[0], r2[0], a_bar[1], r2[1])
    cv.text(m1txt, 'A', (a_bar[0] + a_bar[1]) / 2, (r2[0] + r2[1]) / 2)
    # Y: poly bar over the output-stage gates, contact in R1, joined to the Y strap
    cv.box(poly, y_poly[0], r1c0 - cnt_d, y_poly[1], r1c0 + cnt + cnt_d)
    cv.box(cont, y_cnt_x - half_cnt, r1c0, y_cnt_x + half_cnt, r1c0 + cnt)
    cv.box(m1, yc[:x] - m1_a / 2, r1[0], y_cnt_x + half_cnt + m1_c1, r1[1])
    # Z: R2 bar over every Z strap, reaching a track
    cv.box(m1, z_bar[0], r2[0], z_bar[1], r2[1])
    cv.box(m1pin, z_bar[0], r2[0], z_bar[1], r2[1])
    cv.text(m1txt, 'Z', (z_bar[0] + z_bar[1]) / 2, (r2[0] + r2[1]) / 2)
  else
  # ---- R1: X.  Inverter gates joined by a poly bar; X contact above c_v; metal to the last X strap.
  inv_cols = cols.select { |c| c[:role] == :inv }
  cvx = cols[i_cv][:x]
  r1c = r1b + r1h / 2
  cv.box(poly, inv_cols.first[:x] - l / 2, r1c - pad_half, cvx + pad_half, r1c + pad_half)
  cv.box(cont, cvx - half_cnt, r1c - half_cnt, cvx + half_cnt, r1c + half_cnt)
  x_ends = cols.select { |c| c[:kind] == :d && c[:contact] && (c[:n] == 'X' || c[:p] == 'X') }.map { |c| c[:x] }
  cv.box(m1, cvx - half_cnt - m1_c1, r1[0], x_ends.max + m1_a / 2, r1[1])

  # ---- R2 left: Z from the leftmost Z strap to the keeper contact (left of the PMOS X strap)
  keep = cols[i_keep]
  kc_r = snap_dn(cx - m1_a / 2 - m1_b - m1_c1)
  kc_l = kc_r - cnt
  r2c0 = r2b + (r2h - cnt) / 2
  cv.box(poly, kc_l - cnt_d, keep[:pad_y] - pad_half, [kc_r + cnt_d, keep[:x] + keep[:l] / 2].max, keep[:pad_y] + pad_half)
  cv.box(cont, kc_l, r2c0, kc_r, r2c0 + cnt)
  zx = cols.select { |c| c[:kind] == :d && c[:n] == 'Z' }.map { |c| c[:x] }
  cv.box(m1, zx.min - m1_a / 2, r2[0], kc_r + m1_c1, r2[1])
  cv.box(m1pin, zx.min - m1_a / 2, r2[0], kc_r + m1_c1, r2[1])
  cv.text(m1txt, 'Z', (zx.min + kc_r) / 2, (r2[0] + r2[1]) / 2)

  # ---- R2 right: CLK contact and pin bar
  cv.box(poly, clk[:x] - l / 2, r2c0 - cnt_d, clk_pad_r, r2c0 + cnt + cnt_d)
  cv.box(cont, clk_cnt_l, r2c0, clk_cnt_l + cnt, r2c0 + cnt)
  cv.box(m1, clk_bar_l, r2[0], clk_bar_r, r2[1])
  cv.box(m1pin, clk_bar_l, r2[0], clk_bar_r, r2[1])
  cv.text(m1txt, 'CLK', (clk_bar_l + clk_bar_r) / 2, (r2[0] + r2[1]) / 2)

  # ---- input pins: a pad and contact on every gate of the input, one bar joining them
  pins.each do |pn|
    yc = (pn[:y0] + pn[:y1]) / 2
    pn[:gxs].each do |gx|
      cv.box(poly, gx - pad_half, yc - pad_half, gx + pad_half, yc + pad_half)
      cv.box(cont, gx - half_cnt, yc - half_cnt, gx + half_cnt, yc + half_cnt)
    end
    # neighbouring pads of one input closer than Gat.b: one poly pad (no other gate lies between them)
    pn[:gxs].each_cons(2) do |xa, xb|
      cv.box(poly, xa, yc - pad_half, xb, yc + pad_half) if xb - xa - 2 * pad_half < gat_b
    end
    cv.box(m1, pn[:x0], pn[:y0], pn[:x1], pn[:y1])
    cv.box(m1pin, pn[:x0], pn[:y0], pn[:x1], pn[:y1])
    cv.text(m1txt, pn[:net], (pn[:x0] + pn[:x1]) / 2, yc)
  end

  end

  # merge per layer so the GDS is tidy (same geometry)
  %w[Activ.drawing GatPoly.drawing Metal1.drawing].each do |ln|
    idx = cv.li(ln)
    reg = RBA::Region.new(top.shapes(idx))
    reg.merge
    top.shapes(idx).clear
    top.shapes(idx).insert(reg)
  end

  File.dirname(out).tap { |d| Dir.mkdir(d) unless Dir.exist?(d) }
  layout.write(out)
  report = { cell: cellname, sites: nsites, width_um: wcell / 1000.0, network: network,
             columns: cols.select { |c| c[:x] }.map { |c| { kind: c[:kind], role: c[:role], x: c[:x], l: c[:l], n: c[:n].is_a?(Hash) ? c[:n][:gate] : c[:n], p: c[:p].is_a?(Hash) ? c[:p][:gate] : c[:p] } },
             order: seq.map { |it| it[0] == :g ? edges[it[1]][0] : (it[0] == :d ? it[1] : '|') },
             y: { nmos_bottom: yn0, nmos_top: nt, r1: r1, r2: r2, pmos_bottom: pb, zone_a: za_b, zone_b: zb_b } }
  File.write(out.sub(/\.gds\z/, '') + '.place.json', JSON.pretty_generate(report))
  puts "domino.rb: #{cellname} #{nsites} sites (#{wcell / 1000.0} um) -> #{out}"
end

if (batch_path = param('batch'))
  items = JSON.parse(File.read(batch_path))
  verdicts = items.map do |it|
    $item = it.map { |k, v| [k, v.to_s] }.to_h
    begin
      main
      { 'ok' => true }
    rescue ParamError => e
      { 'ok' => false, 'error' => "domino.rb: ERROR: #{e.message}" }
    end
  end
  File.write(batch_path.sub(/\.json\z/, '') + '.verdicts.json', JSON.generate(verdicts))
else
  begin
    main
  rescue ParamError => e
    fail!(e.message)
  end
end
