# Stage: the column list, left to right -- output inverter fingers | keeper | precharge over footer | network.
# Each column is a hash: {kind: :d (diffusion), :g (gate) or :brk (diffusion break), role:, n:, p:, l:}.
# A diffusion column names its NMOS and PMOS nets (nil = no diffusion) and whether it is contacted;
# a gate column gives {gate:, w:} per side and its length l.  The x placement stage adds x.
def list_columns(cell)
  buffer, l, p, stack_w, inv_nf, edges, seq =
    cell.values_at(:buffer, :l, :sizes, :stack_w, :inv_nf, :edges, :order)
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
    # clock fingers: NMOS VSS|foot|VSS|foot..., PMOS X|VDD|X|VDD... while the precharge has fingers left;
    # the last clock column (:c3) is the foot the network starts from, the ones before it are :cf
    clk_nf, pre_nf = cell.values_at(:clk_nf, :pre_nf)
    clk_nf.times do |k|
      pre = k < pre_nf
      add_g.call({ gate: 'CLK', w: p['foot_w'] }, pre ? { gate: 'CLK', w: p['pre_w'] } : nil, l, role: :clk)
      pnet = pre ? (k.even? ? 'VDD' : 'X') : nil
      add_d.call(k.even? ? 'foot' : 'VSS', pnet, contact: true, role: k == clk_nf - 1 ? :c3 : :cf)
    end
  end
  seq[1..-1].each do |it|
    case it[0]
    when :g
      e = edges[it[1]]
      add_g.call({ gate: e[0], w: stack_w[e[0]] }, nil, l, role: :net)
    when :d
      net = it[1]
      single = (net != 'X' && net != 'foot') && !cell[:bridged].include?(net)
      add_d.call(net, nil, contact: !single, role: :netd)
    when :brk
      cols << { kind: :brk }
    end
  end
  cell[:cols] = cols
end

# Index of the first column with this role (roles :s0 :bin :y :bout :inv :keeper :cx :clk :cf :c3
# :net :netd).
def column_index(cols, role)
  cols.index { |c| c[:role] == role }
end
