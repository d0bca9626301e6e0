# Stage: the pull-down network -- parse the expression, list its transistors, order them into one row.
# Loaded on its own by tests/cell/parse_networks.rb, so it needs nothing but the refusal class.
require_relative 'refusal'

# expr := term ('+' term)* ; term := factor ('*' factor)* ; factor := NAME | '(' expr ')'
# The tree: [:in, name], [:ser, [children]] or [:par, [children]] (domino/spec.py parse_network's form).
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
# every internal net must appear once, or twice (side by side across a break, or bridged: chain_cost).  Among
# legal orders the one with the fewest bridges wins, then the fewest breaks, then the narrowest; ties keep the
# first found, so the result is deterministic.
#
# Three short cuts that change no answer: an inner net never enters the row a third time (chain_cost would
# refuse the order), of two identical transistors (same gate, same nets: fingers) only the first is tried at a
# step, and a row without a bridge or a break ends the search (every such row has the same number of contacted
# columns, so the first one found is the one kept).
def order_network(edges)
  best = nil
  n = edges.size
  used = Array.new(n, false)
  seen = Hash.new(0)   # inner net -> times in the row so far
  inner = ->(net) { net != 'X' && net != 'foot' }
  seq = []   # items: [:d, net] [:g, edge_index] [:brk]
  done = false
  enter = lambda do |net|
    return false if inner.call(net) && seen[net] > 1
    seen[net] += 1 if inner.call(net)
    true
  end
  leave = ->(net) { seen[net] -= 1 if inner.call(net) }
  search = lambda do |cur, count|
    return if done
    if count == n
      cost = chain_cost(seq, edges)
      best = [cost, seq.dup] if cost && (best.nil? || (cost <=> best[0]) < 0)
      done = true if cost && cost[0] == 0 && cost[1] == 0
      return
    end
    cont = (0...n).select { |i| !used[i] && (edges[i][1] == cur || edges[i][2] == cur) }
    cont = cont.uniq { |i| [edges[i][0], [edges[i][1], edges[i][2]].sort] }
    cont.each do |i|
      other = edges[i][1] == cur ? edges[i][2] : edges[i][1]
      next unless enter.call(other)
      used[i] = true
      seq.push([:g, i], [:d, other])
      search.call(other, count + 1)
      seq.pop(2)
      used[i] = false
      leave.call(other)
    end
    return unless cont.empty? || n <= 6   # breaks only where needed, or anywhere for small networks
    (0...n).each do |i|
      next if used[i]
      [edges[i][1], edges[i][2]].uniq.each do |start|
        next if start == cur && !cont.empty?
        other = edges[i][1] == start ? edges[i][2] : edges[i][1]
        next unless enter.call(start)
        unless enter.call(other)
          leave.call(start)
          next
        end
        used[i] = true
        seq.push([:brk], [:d, start], [:g, i], [:d, other])
        search.call(other, count + 1)
        seq.pop(4)
        used[i] = false
        leave.call(other)
        leave.call(start)
      end
    end
  end
  seq.push([:d, 'foot'])
  search.call('foot', 0)
  best && best[1]
end

# [bridges, breaks, contacted columns] or nil when an internal net would need a routing row.  An inner net
# may appear twice joined by a bridge (a Metal1 bar along the top of the NMOS band, as the footer's foot
# bridge) when nothing between its two columns straps up (no X) and no other bridge overlaps it; a row
# without bridges always wins over one with them, so a network that needs none draws as before.
def chain_cost(seq, edges)
  occ = Hash.new { |h, k| h[k] = [] }
  seq.each_with_index { |it, i| occ[it[1]] << i if it[0] == :d }
  spans = []
  occ.each do |net, idx|
    next if net == 'X' || net == 'foot'
    next if idx.size == 1 && seq[idx[0] - 1] && seq[idx[0] - 1][0] == :g && seq[idx[0] + 1]
    # twice, side by side across one break: d brk d
    next if idx.size == 2 && idx[1] - idx[0] == 2 && seq[idx[0] + 1][0] == :brk
    return nil unless idx.size == 2 && (idx[0]..idx[1]).none? { |i| seq[i] == [:d, 'X'] }
    spans << idx
  end
  return nil if spans.combination(2).any? { |a, b| a[0] <= b[1] && b[0] <= a[1] }
  breaks = seq.count { |it| it[0] == :brk }
  contacted = occ.sum { |net, idx| (net == 'X' || net == 'foot' || idx.size == 2) ? idx.size : 0 }
  [spans.size, breaks, contacted]
end

# The inner nets joined by a bridge: those twice in the row and not side by side across a break.
def bridged_nets(seq)
  occ = Hash.new { |h, k| h[k] = [] }
  seq.each_with_index { |it, i| occ[it[1]] << i if it[0] == :d }
  occ.select { |net, idx| net != 'X' && net != 'foot' && idx.size == 2 && !(idx[1] - idx[0] == 2 && seq[idx[0] + 1][0] == :brk) }
     .keys
end

# Every transistor of the network in nf fingers side by side (parallel, sharing both its nets).
def finger_leaves(e, nf)
  case e[0]
  when :in then nf > 1 ? [:par, [e] * nf] : e
  else [e[0], e[1].map { |c| finger_leaves(c, nf) }]
  end
end

# The cell's network in one row: cell[:edges] (transistors), cell[:order] (the row, from the foot), and
# whether the foot appears more than once (then a foot track joins its strips).  The buffer has no network.
#
# net_nf > 1: every transistor in net_nf fingers, sharing both its nets (an OR's fingers share their X and
# foot, a stack's share their inner net: `foot | X A n1 B foot B n1 A X`, n1 joined by a bridge).  The
# schematic writes the same fingers.
def order_pull_down(cell)
  nf = cell[:net_nf] || 1
  edges = build_edges(finger_leaves(cell[:tree], nf), 'X', 'foot', [], [0])
  seq = cell[:buffer] ? [[:d, 'foot']] : order_network(edges)
  raise ParamError, "network '#{cell[:network]}' has no single-row order in this template (an inner net would need its own track)" unless seq
  cell[:edges] = edges
  cell[:order] = seq
  cell[:foot_repeats] = seq.count { |it| it == [:d, 'foot'] } > 1
  cell[:bridged] = bridged_nets(seq)
end
