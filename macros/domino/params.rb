# Stage: the parameters -- read them (one -rd set, or one item of a batch), read the kit's rules and the
# row facts, and check every size against its limit.  Starts the cell hash that the later stages fill in.
require 'json'
require_relative 'refusal'
require_relative 'lengths'
require_relative 'network'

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

# Design rules (nm) from the kit DRC deck's own rule file, and the lengths every stage derives from them.
def kit_rules(r, rules_path)
  rule = ->(k) { nm(r.fetch(k) { raise "rule #{k} missing from #{rules_path}" }) }
  rules = {
    grid: nm(r['grid']),
    gat_a: rule['Gat_a'], gat_b: rule['Gat_b'], gat_c: rule['Gat_c'], gat_d: rule['Gat_d'],
    act_b: rule['Act_b'], cnt: rule['Cnt_a'], cnt_b: rule['Cnt_b'], cnt_c: rule['Cnt_c'],
    cnt_d: rule['Cnt_d'], cnt_e: rule['Cnt_e'], cnt_f: rule['Cnt_f'],
    m1_a: rule['M1_a'], m1_b: rule['M1_b'], m1_c1: rule['M1_c1'], m1_area: (r['M1_d'] * 1e6).round,
    nw_c: rule['NW_c'], nw_d: rule['NW_d'], psd_i: rule['pSD_i'],
    psd_j: rule['pSD_j'], m1_e: rule['M1_e'], psd_c: rule['pSD_c']
  }
  rules[:w_min] = rules[:cnt] + 2 * rules[:cnt_c]             # a contacted diffusion column
  rules[:half_cnt] = rules[:cnt] / 2
  rules[:pad_half] = rules[:half_cnt] + rules[:cnt_d]         # poly landing pad around a gate contact
  rules[:edge_d] = rules[:half_cnt] + rules[:cnt_c]           # contact centre to Activ end
  rules
end

# Row facts (site, rails, ties, wells, implants; nm) measured on the kit's own cells.
def row_facts(f)
  {
    site: nm(f['site_w']), row_h: nm(f['row_h']),
    vss: f['vss_rail'].map { |v| nm(v) }, vdd: f['vdd_rail'].map { |v| nm(v) },
    nwell_y: f['nwell_y'].map { |v| nm(v) }, nwell_ext: nm(f['nwell_ext']),
    psd_y: f['psd_y'].map { |v| nm(v) }, psd_ext: nm(f['psd_ext']),
    ptap_y: f['ptap_y'].map { |v| nm(v) }, ptap_psd_y: f['ptap_psd_y'].map { |v| nm(v) },
    ntap_y: f['ntap_y'].map { |v| nm(v) },
    tie_pitch: nm(f['tie_pitch']), tie_x0: nm(f['tie_x0']), tie: nm(f['tie_size']),
    m2_pitch: nm(f['m2_pitch']), m2_off: nm(f['m2_offset']),
    via_w: nm(f['via1_m1'][1]), via_l: nm(f['via1_m1'][0]),   # Metal1 of Via1: 0.21 x 0.29
    boundary_layer: f['boundary_layer'], pin_layer: f['pin_layer'], label_layer: f['label_layer']
  }
end

# The cell hash: what the parameters say, in nm.  Refuses (ParamError) anything out of range.
def read_parameters
  facts_path = param('facts') or raise ParamError, "facts=<row facts json> is required"
  rules_path = param('rules') or raise ParamError, "rules=<kit rule json> is required"
  layers_path = param('layers') or raise ParamError, "layers=<layer table json> is required"
  out = param('out') or raise ParamError, "out=<gds path> is required"
  cellname = param('cell') or raise ParamError, "cell=<name> is required"
  raise ParamError, "cell=#{cellname}: use letters, digits and _ only" unless cellname =~ /\A[A-Za-z_]\w*\z/

  facts_json = JSON.parse(File.read(facts_path))
  rules_json = JSON.parse(File.read(rules_path))['drc_rules']
  layers = JSON.parse(File.read(layers_path))
  rules = kit_rules(rules_json, rules_path)
  row = row_facts(facts_json)
  cell = { name: cellname, out: out, rules: rules, row: row, layers: layers }
  read_network(cell)
  read_sizes(cell)
  check_sizes(cell)
  cell
end

# kind=buffer: the static clock buffer (input A, a one-finger inverter to Y, an inv_nf-finger inverter to Z)
def read_network(cell)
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
  cell.merge!(buffer: buffer, network: network, tree: tree, inputs: inputs)
end

# Sizes in nm: cell[:sizes] by parameter name, cell[:stack_w] by input (w_<pin>, else stack_w).
def read_sizes(cell)
  l = nm(num('l', 0.13))
  defaults = { 'stack_w' => 0.74, 'foot_w' => 0.74, 'pre_w' => 0.64, 'keep_w' => 0.15, 'keep_l' => 0.26,
               'invn_w' => 0.42, 'invp_w' => 0.56 }
  sizes = {}
  defaults.each { |k, v| sizes[k] = nm(num(k, v)) }
  stack_w = {}
  cell[:inputs].each { |i| stack_w[i] = nm(num("w_#{i}", sizes['stack_w'] / 1000.0)) }
  inv_nf = int_param('inv_nf', 2)
  # fingers: the footer (clk_nf, odd: the last clock column is the foot the network starts from), the
  # precharge on the first pre_nf of those clock fingers, every network transistor in net_nf fingers
  fingers = { clk_nf: int_param('clk_nf', 1), pre_nf: int_param('pre_nf', 1), net_nf: int_param('net_nf', 1) }
  max_sites = int_param('max_sites', 40)
  if cell[:buffer]
    stack_w = {}
    sizes['bufn_w'] = nm(num('bufn_w', 0.42)); sizes['bufp_w'] = nm(num('bufp_w', 0.56))
  end
  cell.merge!(l: l, sizes: sizes, stack_w: stack_w, inv_nf: inv_nf, max_sites: max_sites, **fingers)
end

# Checks on sizes (each names the parameter and its limit).
def check_sizes(cell)
  buffer, l, p, stack_w, inv_nf = cell.values_at(:buffer, :l, :sizes, :stack_w, :inv_nf)
  grid, gat_a, w_min = cell[:rules].values_at(:grid, :gat_a, :w_min)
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
    raise ParamError, "#{k}=#{v / 1000.0} um is off the #{grid / 1000.0} um grid" if v % grid != 0
  end
  [['l', l], ['keep_l', p['keep_l']]].each do |k, v|
    raise ParamError, "#{k}=#{v / 1000.0} um: gate lengths must be a multiple of #{2 * grid / 1000.0} um (both gate edges on grid)" if v % (2 * grid) != 0
  end
  raise ParamError, "inv_nf=#{inv_nf}: output inverter fingers must be 1..8" unless (1..8).include?(inv_nf)
  clk_nf, pre_nf, net_nf = cell.values_at(:clk_nf, :pre_nf, :net_nf)
  unless [1, 3, 5, 7].include?(clk_nf)
    raise ParamError, "clk_nf=#{clk_nf}: footer fingers must be 1, 3, 5 or 7 (odd: the network starts at a foot column)"
  end
  raise ParamError, "pre_nf=#{pre_nf}: precharge fingers must be 1..clk_nf (#{clk_nf})" unless (1..clk_nf).include?(pre_nf)
  raise ParamError, "net_nf=#{net_nf}: network fingers must be 1..3" unless (1..3).include?(net_nf)
  if buffer && [clk_nf, pre_nf, net_nf] != [1, 1, 1]
    raise ParamError, "clk_nf, pre_nf, net_nf: the clock buffer has no clock or network fingers"
  end
  raise ParamError, "keep_w=#{p['keep_w'] / 1000.0} um must not exceed pre_w and invp_w (keeper is the weak device)" if p['keep_w'] > [p['pre_w'], p['invp_w']].min
  check_stack_widths(cell) unless buffer
end

# One width per series stack: neighbours in a stack share an uncontacted diffusion too short for an Activ step
# Act.c from the wider gate. A parallel branch of a stack may have its own width.
def check_stack_widths(cell)
  stack_w, tree = cell.values_at(:stack_w, :tree)
  series_stacks(tree).each do |stack, members|
    # the one to name: an input off stack_w, or off the first input when none is on it
    ref = cell[:sizes]['stack_w']
    ref = stack_w[members[0]] unless members.any? { |i| stack_w[i] == ref }
    odd = members.find { |i| stack_w[i] != ref }
    next unless odd
    same = members.uniq.select { |i| stack_w[i] == ref }.map { |i| "w_#{i}=#{ref / 1000.0}" }.join(', ')
    raise ParamError, "cell #{cell[:name]}: w_#{odd}=#{stack_w[odd] / 1000.0} um differs from #{same} um in the " \
                      "series stack #{network_text(stack)} (a series stack's transistors must share one width)"
  end
end

# [node, inputs] of every series stack: a series node's inputs, series inside series included, parallel branches not.
def series_stacks(e, parent = nil, out = [])
  return out if e[0] == :in
  out << [e, series_members(e)] if e[0] == :ser && parent != :ser
  e[1].each { |c| series_stacks(c, e[0], out) }
  out
end

def series_members(e)
  e[1].flat_map { |c| c[0] == :in ? [c[1]] : c[0] == :ser ? series_members(c) : [] }
end

def network_text(e, inside = nil)
  return e[1] if e[0] == :in
  text = e[1].map { |c| network_text(c, e[0]) }.join(e[0] == :ser ? '*' : '+')
  inside && inside != e[0] ? "(#{text})" : text
end
