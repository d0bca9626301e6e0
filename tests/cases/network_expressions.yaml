# Network expressions and what they parse to, the one table both parsers are tested against:
# domino/spec.py parse_network (Python) and NetParser in macros/domino/network.rb (Ruby, run in KLayout)
# -- tests/cell/test_network_grammar.py.
#
# Grammar: '*' series, '+' parallel ('*' binds tighter), parentheses group; a name is [A-Za-z_][A-Za-z0-9_]*;
# whitespace is ignored.  Each entry: expr, and either tree (the Python tuple form as nested lists:
# [in, NAME], [ser, [children]], [par, [children]]) or refused: true.  The parsers check the grammar only:
# which names are pins (capitals, not reserved) is checked after parsing, so a*b parses here.
# Both read ASCII only: a non-ASCII letter, digit or space is a bad character (the last entries).

# ---- every cell's network (cells/*.yaml)
- expr: "A"
  tree: [in, A]
- expr: "A*B"
  tree: [ser, [[in, A], [in, B]]]
- expr: "A*B*C"
  tree: [ser, [[in, A], [in, B], [in, C]]]
- expr: "A*B*C*D"
  tree: [ser, [[in, A], [in, B], [in, C], [in, D]]]
- expr: "A+B"
  tree: [par, [[in, A], [in, B]]]
- expr: "A+B+C+D"
  tree: [par, [[in, A], [in, B], [in, C], [in, D]]]
- expr: "(A*B)+C"
  tree: [par, [[ser, [[in, A], [in, B]]], [in, C]]]
- expr: "(A*B)+(C*D)"
  tree: [par, [[ser, [[in, A], [in, B]]], [ser, [[in, C], [in, D]]]]]
- expr: "(C*A)+(C*BN)+(A*BN)"
  tree: [par, [[ser, [[in, C], [in, A]]], [ser, [[in, C], [in, BN]]], [ser, [[in, A], [in, BN]]]]]
- expr: "(A*B)+(B*C)+(C*A)"
  tree: [par, [[ser, [[in, A], [in, B]]], [ser, [[in, B], [in, C]]], [ser, [[in, C], [in, A]]]]]
- expr: "(A*S)+(B*SN)"
  tree: [par, [[ser, [[in, A], [in, S]]], [ser, [[in, B], [in, SN]]]]]

# ---- precedence: '*' before '+'
- expr: "A*B+C"
  tree: [par, [[ser, [[in, A], [in, B]]], [in, C]]]
- expr: "A+B*C"
  tree: [par, [[in, A], [ser, [[in, B], [in, C]]]]]
- expr: "A*B+C*D+E"
  tree: [par, [[ser, [[in, A], [in, B]]], [ser, [[in, C], [in, D]]], [in, E]]]
- expr: "(A+B)*C"
  tree: [ser, [[par, [[in, A], [in, B]]], [in, C]]]

# ---- nesting: brackets group but are not kept; a bracketed chain is not merged into its parent
- expr: "((A))"
  tree: [in, A]
- expr: "(((A*B)))"
  tree: [ser, [[in, A], [in, B]]]
- expr: "(A*B)*C"
  tree: [ser, [[ser, [[in, A], [in, B]]], [in, C]]]
- expr: "A+(B+C)"
  tree: [par, [[in, A], [par, [[in, B], [in, C]]]]]
- expr: "(A+B)*(C+D)"
  tree: [ser, [[par, [[in, A], [in, B]]], [par, [[in, C], [in, D]]]]]
- expr: "A*(B+(C*(D+E)))"
  tree: [ser, [[in, A], [par, [[in, B], [ser, [[in, C], [par, [[in, D], [in, E]]]]]]]]]
- expr: "((A+B)*C+D)*E"
  tree: [ser, [[par, [[ser, [[par, [[in, A], [in, B]]], [in, C]]], [in, D]]], [in, E]]]

# ---- whitespace is ignored
- expr: " A * B "
  tree: [ser, [[in, A], [in, B]]]
- expr: "\tA\n*\r\nB "
  tree: [ser, [[in, A], [in, B]]]
- expr: "( A + B ) * C"
  tree: [ser, [[par, [[in, A], [in, B]]], [in, C]]]

# ---- names
- expr: "A1*B22"
  tree: [ser, [[in, A1], [in, B22]]]
- expr: "_x+y_2"
  tree: [par, [[in, _x], [in, y_2]]]
- expr: "a*b"
  tree: [ser, [[in, a], [in, b]]]
- expr: "SEL_N*DATA0"
  tree: [ser, [[in, SEL_N], [in, DATA0]]]

# ---- repeated inputs are the grammar's business only
- expr: "A*A"
  tree: [ser, [[in, A], [in, A]]]
- expr: "A+A"
  tree: [par, [[in, A], [in, A]]]

# ---- long chains stay flat
- expr: "A*B*C*D*E*F*G*H"
  tree: [ser, [[in, A], [in, B], [in, C], [in, D], [in, E], [in, F], [in, G], [in, H]]]
- expr: "A+B+C+D+E+F+G+H"
  tree: [par, [[in, A], [in, B], [in, C], [in, D], [in, E], [in, F], [in, G], [in, H]]]
- expr: "I0*I1*I2*I3*I4*I5*I6*I7*I8*I9*I10*I11*I12*I13*I14*I15*I16*I17*I18*I19"
  tree: [ser, [[in, I0], [in, I1], [in, I2], [in, I3], [in, I4], [in, I5], [in, I6], [in, I7], [in, I8], [in, I9],
               [in, I10], [in, I11], [in, I12], [in, I13], [in, I14], [in, I15], [in, I16], [in, I17], [in, I18],
               [in, I19]]]

# ---- malformed: refused by both
- expr: ""
  refused: true
- expr: "   "
  refused: true
- expr: "("
  refused: true
- expr: ")"
  refused: true
- expr: "()"
  refused: true
- expr: "A*()"
  refused: true
- expr: "(A"
  refused: true
- expr: "A*(B"
  refused: true
- expr: "A)"
  refused: true
- expr: "(A*B))"
  refused: true
- expr: "A*B)+(C"
  refused: true
- expr: "(A)(B)"
  refused: true
- expr: "A*"
  refused: true
- expr: "A*B+"
  refused: true
- expr: "*A"
  refused: true
- expr: "+"
  refused: true
- expr: "A**B"
  refused: true
- expr: "A++B"
  refused: true
- expr: "A*+B"
  refused: true
- expr: "A*(B+)"
  refused: true
- expr: "A B"
  refused: true
- expr: "A-B"
  refused: true
- expr: "A&B"
  refused: true
- expr: "A|B"
  refused: true
- expr: "!A"
  refused: true
- expr: "A.B"
  refused: true
- expr: "A*B;"
  refused: true
- expr: "1A"
  refused: true
- expr: "A*2"
  refused: true
- expr: "[A*B]"
  refused: true
# ---- non-ASCII letters, digits and spaces: refused by both (names and whitespace are ASCII)
- expr: "A\u00e9*B"
  refused: true
- expr: "A\u0663*B"
  refused: true
- expr: "A\uff22"
  refused: true
- expr: "A*\u00a0B"
  refused: true
- expr: "A*\u2003B"
  refused: true
- expr: "A*\x85B"
  refused: true
- expr: "A*\x1cB"
  refused: true
