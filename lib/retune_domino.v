// retune_domino: behavioural models of the footed domino cells and the clock buffer (retune-domino).
// Written by domino/views/verilog.py; do not edit. A domino cell's Z is 0 while CLK is 0 (precharge); while CLK is 1
// (evaluate) Z rises when its function becomes 1 and then, like the real gate, stays 1 until the next
// precharge. Specify delays (min:typ:max = typ:typ:slow, ns) are the Liberty's tables at the bench's input
// transition (0.0966 ns) and each cell's own load. Compile with iverilog -gspecify to use them.
`timescale 1ns/1ps

`celldefine
module dom_and2_1 (A, B, CLK, Z);
  input A, B, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1678:0.1678:0.2508, 0.2950:0.2950:0.4543);
    (A => Z) = (0.1608:0.1608:0.2346, 0.1608:0.1608:0.2346);
    (B => Z) = (0.1657:0.1657:0.2447, 0.1657:0.1657:0.2447);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_and2_2 (A, B, CLK, Z);
  input A, B, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1946:0.1946:0.2932, 0.3661:0.3661:0.5691);
    (A => Z) = (0.1869:0.1869:0.2774, 0.1869:0.1869:0.2774);
    (B => Z) = (0.1923:0.1923:0.2886, 0.1923:0.1923:0.2886);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_and3_1 (A, B, C, CLK, Z);
  input A, B, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B & C) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2051:0.2051:0.3107, 0.3119:0.3119:0.4800);
    (A => Z) = (0.1816:0.1816:0.2706, 0.1816:0.1816:0.2706);
    (B => Z) = (0.1913:0.1913:0.2876, 0.1913:0.1913:0.2876);
    (C => Z) = (0.1974:0.1974:0.2997, 0.1974:0.1974:0.2997);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_and3_2 (A, B, C, CLK, Z);
  input A, B, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B & C) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2452:0.2452:0.3756, 0.3736:0.3736:0.5798);
    (A => Z) = (0.2231:0.2231:0.3380, 0.2231:0.2231:0.3380);
    (B => Z) = (0.2329:0.2329:0.3554, 0.2329:0.2329:0.3554);
    (C => Z) = (0.2391:0.2391:0.3677, 0.2391:0.2391:0.3677);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_and4_1 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B & C & D) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2515:0.2515:0.3873, 0.3241:0.3241:0.4984);
    (A => Z) = (0.2105:0.2105:0.3208, 0.2105:0.2105:0.3208);
    (B => Z) = (0.2246:0.2246:0.3444, 0.2246:0.2246:0.3444);
    (C => Z) = (0.2346:0.2346:0.3624, 0.2346:0.2346:0.3624);
    (D => Z) = (0.2441:0.2441:0.3776, 0.2441:0.2441:0.3776);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_and4_2 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A & B & C & D) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2972:0.2972:0.4582, 0.3898:0.3898:0.6099);
    (A => Z) = (0.2583:0.2583:0.3939, 0.2583:0.2583:0.3939);
    (B => Z) = (0.2720:0.2720:0.4169, 0.2720:0.2720:0.4169);
    (C => Z) = (0.2815:0.2815:0.4342, 0.2815:0.2815:0.4342);
    (D => Z) = (0.2907:0.2907:0.4490, 0.2907:0.2907:0.4490);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_ao21_1 (A, B, C, CLK, Z);
  input A, B, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & B) | C) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1927:0.1927:0.2897, 0.2925:0.2925:0.4510);
    (A => Z) = (0.1825:0.1825:0.2692, 0.1825:0.1825:0.2692);
    (B => Z) = (0.1874:0.1874:0.2793, 0.1874:0.1874:0.2793);
    (C => Z) = (0.1557:0.1557:0.2243, 0.1557:0.1557:0.2243);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_ao21_2 (A, B, C, CLK, Z);
  input A, B, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & B) | C) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2267:0.2267:0.3427, 0.3716:0.3716:0.5837);
    (A => Z) = (0.2163:0.2163:0.3230, 0.2163:0.2163:0.3230);
    (B => Z) = (0.2215:0.2215:0.3340, 0.2215:0.2215:0.3340);
    (C => Z) = (0.1894:0.1894:0.2779, 0.1894:0.1894:0.2779);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_ao22_1 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & B) | (C & D)) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2199:0.2199:0.3315, 0.3291:0.3291:0.5176);
    (A => Z) = (0.2051:0.2051:0.3055, 0.2051:0.2051:0.3055);
    (B => Z) = (0.2112:0.2112:0.3175, 0.2112:0.2112:0.3175);
    (C => Z) = (0.2051:0.2051:0.3054, 0.2051:0.2051:0.3054);
    (D => Z) = (0.2109:0.2109:0.3170, 0.2109:0.2109:0.3170);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_ao22_2 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & B) | (C & D)) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.3541:0.3541:0.5403, 0.4474:0.4474:0.7206);
    (A => Z) = (0.3412:0.3412:0.5168, 0.3412:0.3412:0.5168);
    (B => Z) = (0.3469:0.3469:0.5281, 0.3469:0.3469:0.5281);
    (C => Z) = (0.3412:0.3412:0.5166, 0.3412:0.3412:0.5166);
    (D => Z) = (0.3466:0.3466:0.5276, 0.3466:0.3466:0.5276);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_clkbuf_1 (A, Z);
  input A;
  output Z;
  buf (Z, A);
  specify
    (A => Z) = (0.1548:0.1548:0.2242, 0.1754:0.1754:0.2525);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_cmp_1 (A, BN, C, CLK, Z);
  input A, BN, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((C & A) | (C & BN) | (A & BN)) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2496:0.2496:0.3805, 0.2148:0.2148:0.3179);
    (A => Z) = (0.2430:0.2430:0.3702, 0.2430:0.2430:0.3702);
    (BN => Z) = (0.2345:0.2345:0.3564, 0.2345:0.2345:0.3564);
    (C => Z) = (0.2273:0.2273:0.3432, 0.2273:0.2273:0.3432);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_maj3_1 (A, B, C, CLK, Z);
  input A, B, C, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & B) | (B & C) | (C & A)) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1943:0.1943:0.2922, 0.3987:0.3987:0.6173);
    (A => Z) = (0.1858:0.1858:0.2819, 0.1858:0.1858:0.2819);
    (B => Z) = (0.1814:0.1814:0.2727, 0.1814:0.1814:0.2727);
    (C => Z) = (0.1863:0.1863:0.2827, 0.1863:0.1863:0.2827);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_mux2_1 (A, B, S, SN, CLK, Z);
  input A, B, S, SN, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if ((A & S) | (B & SN)) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1982:0.1982:0.2997, 0.2816:0.2816:0.4341);
    (A => Z) = (0.1908:0.1908:0.2826, 0.1908:0.1908:0.2826);
    (B => Z) = (0.1907:0.1907:0.2824, 0.1907:0.1907:0.2824);
    (S => Z) = (0.1952:0.1952:0.2921, 0.1952:0.1952:0.2921);
    (SN => Z) = (0.1949:0.1949:0.2916, 0.1949:0.1949:0.2916);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_or2_1 (A, B, CLK, Z);
  input A, B, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A | B) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1848:0.1848:0.2737, 0.3166:0.3166:0.4989);
    (A => Z) = (0.1767:0.1767:0.2587, 0.1767:0.1767:0.2587);
    (B => Z) = (0.1764:0.1764:0.2584, 0.1764:0.1764:0.2584);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_or2_2 (A, B, CLK, Z);
  input A, B, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A | B) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.2273:0.2273:0.3413, 0.3308:0.3308:0.5203);
    (A => Z) = (0.2232:0.2232:0.3311, 0.2232:0.2232:0.3311);
    (B => Z) = (0.2230:0.2230:0.3307, 0.2230:0.2230:0.3307);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_or4_1 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A | B | C | D) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.1396:0.1396:0.2080, 0.3218:0.3218:0.4982);
    (A => Z) = (0.1408:0.1408:0.2019, 0.1408:0.1408:0.2019);
    (B => Z) = (0.1407:0.1407:0.2017, 0.1407:0.1407:0.2017);
    (C => Z) = (0.1408:0.1408:0.2018, 0.1408:0.1408:0.2018);
    (D => Z) = (0.1406:0.1406:0.2016, 0.1406:0.1406:0.2016);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_or4_2 (A, B, C, D, CLK, Z);
  input A, B, C, D, CLK;
  output Z;
  reg z;
  always @* begin
    if (CLK !== 1'b1) z = 1'b0;           // precharge (an unknown clock precharges too)
    else if (A | B | C | D) z = 1'b1;     // evaluate: rises once, held until CLK falls
  end
  buf (Z, z);
  specify
    (CLK => Z) = (0.3582:0.3582:0.5465, 0.4633:0.4633:0.7487);
    (A => Z) = (0.3396:0.3396:0.5180, 0.3396:0.3396:0.5180);
    (B => Z) = (0.3395:0.3395:0.5179, 0.3395:0.3395:0.5179);
    (C => Z) = (0.3396:0.3396:0.5179, 0.3396:0.3396:0.5179);
    (D => Z) = (0.3393:0.3393:0.5176, 0.3393:0.3393:0.5176);
  endspecify
endmodule
`endcelldefine

