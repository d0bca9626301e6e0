# The macro's own network parser (macros/domino/network.rb) over a table of expressions:
#   klayout -b -r tests/cell/parse_networks.rb -rd table=<json or yaml> -rd out=<json>
# The table is tests/cases/network_expressions.yaml (the tests pass it as JSON, read once by PyYAML).
# Writes, per entry in order, {"expr": .., "tree": [...]} or {"expr": .., "refused": "<message>"}; any other
# exception is {"expr": .., "crashed": "<class>: <message>"}, for the test to report, not a refusal.
require 'json'
require_relative '../../macros/domino/network'

table_path = $table or abort 'parse_networks.rb: table=<json or yaml> is required'
out_path = $out or abort 'parse_networks.rb: out=<json> is required'
table = if table_path =~ /\.ya?ml\z/
          require 'yaml'
          YAML.safe_load(File.read(table_path))
        else
          JSON.parse(File.read(table_path))
        end
results = table.map do |entry|
  expr = entry['expr']
  begin
    { 'expr' => expr, 'tree' => NetParser.new(expr).parse }
  rescue ParamError => e
    { 'expr' => expr, 'refused' => e.message }
  rescue StandardError => e
    { 'expr' => expr, 'crashed' => "#{e.class}: #{e.message}" }
  end
end
File.write(out_path, JSON.generate(results))
