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
# every internal net must appear once, or twice side by side across a break.  Among legal orders the one
# with the fewest breaks wins, then the narrowest; ties keep the first found, so the result is deterministic.
#
# Three short cuts that change no answer: an inner net never enters the row a second time except as the other
# side of a break (chain_cost would refuse the order), of two identical transistors (same gate, same nets: the
# copies of a fingered network) only the first is tried at a step, and a row without a break ends the search
# (every such row has the same number of contacted columns, so the first one found is the one kept).
def order_network(edges)
  best = nil
  n = edges.size
  used = Array.new(n, false)
  seen = Hash.new(0)   # inner net -> times in the row so far
  inner = ->(net) { net != 'X' && net != 'foot' }
  seq = []   # items: [:d, net] [:g, edge_index] [:brk]
  done = false
  enter = lambda do |net, across_break|
    return false if inner.call(net) && seen[net] > 0 && !across_break
    seen[net] += 1 if inner.call(net)
    true
  end
  leave = ->(net) { seen[net] -= 1 if inner.call(net) }
  search = lambda do |cur, count|
    return if done
    if count == n
      cost = chain_cost(seq, edges)
      best = [cost, seq.dup] if cost && (best.nil? || (cost <=> best[0]) < 0)
      done = true if cost && cost[0] == 0
      return
    end
    cont = (0...n).select { |i| !used[i] && (edges[i][1] == cur || edges[i][2] == cur) }
    cont = cont.uniq { |i| [edges[i][0], [edges[i][1], edges[i][2]].sort] }
    cont.each do |i|
      other = edges[i][1] == cur ? edges[i][2] : edges[i][1]
      next unless enter.call(other, false)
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
        next unless enter.call(start, start == cur)
        unless enter.call(other, false)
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

# The cell's network in one row: cell[:edges] (transistors), cell[:order] (the row, from the foot), and
# whether the foot appears more than once (then a foot track joins its strips).  The buffer has no network.
#
# net_nf > 1: an OR-type network (every transistor between X and foot) is drawn with net_nf fingers per
# transistor, listed gate by gate, so the fingers of one input sit side by side sharing their X and foot.  A
# network with a stack is refused: copies of a stack are twins whose inner nets the kit's LVS pairs only by
# guessing (MatchWithWarning), and one stack's fingers sharing an inner net would need a track the row lacks.
# The schematic writes the same fingers.
def order_pull_down(cell)
  nf = cell[:net_nf] || 1
  tree = nf > 1 ? [:par, [cell[:tree]] * nf] : cell[:tree]
  edges = build_edges(tree, 'X', 'foot', [], [0])
  if nf > 1 && edges.any? { |e| [e[1], e[2]].sort != %w[X foot] }
    raise ParamError, "net_nf=#{nf}: network '#{cell[:network]}' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template"
  end
  edges = edges.each_with_index.sort_by { |e, i| [e[0], i] }.map(&:first) if nf > 1
  seq = cell[:buffer] ? [[:d, 'foot']] : order_network(edges)
  raise ParamError, "network '#{cell[:network]}' has no single-row order in this template (an inner net would need its own track)" unless seq
  cell[:edges] = edges
  cell[:order] = seq
  cell[:foot_repeats] = seq.count { |it| it == [:d, 'foot'] } > 1
end
