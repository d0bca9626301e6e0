# domino.rb -- draws one footed domino cell for IHP SG13G2 in a single 0.48 um-site row.
#
#   klayout -b -r macros/domino.rb -rd facts=build/rowfacts.json -rd layers=build/layers.json -rd rules=<kit rules json> \
#           -rd cell=dom_and2_1 -rd network='A*B' -rd out=build/dom_and2_1/dom_and2_1.gds [-rd key=value ...]
#   klayout -b -r macros/domino.rb -rd facts=... -rd layers=... -rd rules=... -rd batch=<json list of parameter sets>
#
# The cell:  precharge PMOS (CLK) and keeper PMOS (gate Z) pull the dynamic node X up; the pull-down network
# of the inputs sits on a footer NMOS (CLK) to VSS; a static inverter drives Z from X.  kind=buffer draws the
# static clock buffer instead.
#
# The stages (macros/domino/), in order, pass one hash -- the cell -- from each to the next:
#   params     the parameters, kit rules and row facts, checked         -> name, sizes, tree, rules, row ...
#   network    the pull-down transistors in one row order                -> edges, order, foot_repeats
#   vertical   the NMOS/PMOS bands, channel rows R1 (X) and R2 (Z, CLK), pin zones   -> y, zone_h, foot_track
#   columns    the column list, left to right                            -> cols
#   placement  x of every column                                         -> cols[..][:x], margins
#   pins       CLK bar and input pin zones, or the buffer's A/Y/Z        -> pins, clk_pin / buffer_pins
#   placement  the width in sites                                        -> sites, width
#   draw       every shape; the GDS and <cell>.place.json
# Nothing is written if any parameter is out of range: the refusal (ParamError) exits 2 with its message.
require_relative 'domino/params'
require_relative 'domino/network'
require_relative 'domino/vertical'
require_relative 'domino/columns'
require_relative 'domino/placement'
require_relative 'domino/pins'
require_relative 'domino/draw'

def fail!(msg)
  $stderr.puts "domino.rb: ERROR: #{msg}"
  exit 2
end

def main
  cell = read_parameters
  plan_rows(cell)
  order_pull_down(cell)
  list_columns(cell)
  place_columns(cell)
  place_pins(cell)
  fit_width(cell)
  draw_cell(cell)
  puts "domino.rb: #{cell[:name]} #{cell[:sites]} sites (#{cell[:width] / 1000.0} um) -> #{cell[:out]}"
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
