# A parameter set the macro refuses: its message names the parameter and its limit, and nothing is written.
# Every stage raises it; the entry (macros/domino.rb) turns it into exit 2 or a batch verdict.
class ParamError < StandardError; end
