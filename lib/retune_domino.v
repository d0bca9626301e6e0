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
    (CLK => Z) = (0.1697:0.1697:0.2527, 0.2910:0.2910:0.4480);
    (A => Z) = (0.1616:0.1616:0.2355, 0.1616:0.1616:0.2355);
    (B => Z) = (0.1668:0.1668:0.2460, 0.1668:0.1668:0.2460);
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
    (CLK => Z) = (0.1947:0.1947:0.2932, 0.3660:0.3660:0.5689);
    (A => Z) = (0.1869:0.1869:0.2774, 0.1869:0.1869:0.2774);
    (B => Z) = (0.1924:0.1924:0.2886, 0.1924:0.1924:0.2886);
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
    (CLK => Z) = (0.2052:0.2052:0.3107, 0.3118:0.3118:0.4799);
    (A => Z) = (0.1816:0.1816:0.2705, 0.1816:0.1816:0.2705);
    (B => Z) = (0.1914:0.1914:0.2876, 0.1914:0.1914:0.2876);
    (C => Z) = (0.1976:0.1976:0.2997, 0.1976:0.1976:0.2997);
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
    (CLK => Z) = (0.2452:0.2452:0.3756, 0.3736:0.3736:0.5797);
    (A => Z) = (0.2231:0.2231:0.3379, 0.2231:0.2231:0.3379);
    (B => Z) = (0.2329:0.2329:0.3553, 0.2329:0.2329:0.3553);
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
    (CLK => Z) = (0.2515:0.2515:0.3873, 0.3240:0.3240:0.4982);
    (A => Z) = (0.2105:0.2105:0.3207, 0.2105:0.2105:0.3207);
    (B => Z) = (0.2246:0.2246:0.3444, 0.2246:0.2246:0.3444);
    (C => Z) = (0.2346:0.2346:0.3623, 0.2346:0.2346:0.3623);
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
    (CLK => Z) = (0.2972:0.2972:0.4581, 0.3897:0.3897:0.6097);
    (A => Z) = (0.2583:0.2583:0.3939, 0.2583:0.2583:0.3939);
    (B => Z) = (0.2720:0.2720:0.4168, 0.2720:0.2720:0.4168);
    (C => Z) = (0.2815:0.2815:0.4341, 0.2815:0.2815:0.4341);
    (D => Z) = (0.2907:0.2907:0.4489, 0.2907:0.2907:0.4489);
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
    (CLK => Z) = (0.1929:0.1929:0.2897, 0.3026:0.3026:0.4659);
    (A => Z) = (0.1826:0.1826:0.2691, 0.1826:0.1826:0.2691);
    (B => Z) = (0.1875:0.1875:0.2793, 0.1875:0.1875:0.2793);
    (C => Z) = (0.1623:0.1623:0.2347, 0.1623:0.1623:0.2347);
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
    (CLK => Z) = (0.2268:0.2268:0.3426, 0.3816:0.3816:0.5986);
    (A => Z) = (0.2163:0.2163:0.3230, 0.2163:0.2163:0.3230);
    (B => Z) = (0.2216:0.2216:0.3339, 0.2216:0.2216:0.3339);
    (C => Z) = (0.1959:0.1959:0.2883, 0.1959:0.1959:0.2883);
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
    (CLK => Z) = (0.2192:0.2192:0.3307, 0.3549:0.3549:0.5565);
    (A => Z) = (0.2079:0.2079:0.3091, 0.2079:0.2079:0.3091);
    (B => Z) = (0.2132:0.2132:0.3199, 0.2132:0.2132:0.3199);
    (C => Z) = (0.2078:0.2078:0.3089, 0.2078:0.2078:0.3089);
    (D => Z) = (0.2129:0.2129:0.3194, 0.2129:0.2129:0.3194);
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
    (CLK => Z) = (0.3541:0.3541:0.5403, 0.4733:0.4733:0.7599);
    (A => Z) = (0.3325:0.3325:0.5059, 0.3325:0.3325:0.5059);
    (B => Z) = (0.3408:0.3408:0.5213, 0.3408:0.3408:0.5213);
    (C => Z) = (0.3323:0.3323:0.5056, 0.3323:0.3323:0.5056);
    (D => Z) = (0.3404:0.3404:0.5206, 0.3404:0.3404:0.5206);
  endspecify
endmodule
`endcelldefine

`celldefine
module dom_clkbuf_1 (A, Z);
  input A;
  output Z;
  buf (Z, A);
  specify
    (A => Z) = (0.1423:0.1423:0.2027, 0.1543:0.1543:0.2210);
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
    (CLK => Z) = (0.2497:0.2497:0.3804, 0.2216:0.2216:0.3273);
    (A => Z) = (0.2430:0.2430:0.3702, 0.2430:0.2430:0.3702);
    (BN => Z) = (0.2346:0.2346:0.3563, 0.2346:0.2346:0.3563);
    (C => Z) = (0.2374:0.2374:0.3590, 0.2374:0.2374:0.3590);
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
    (CLK => Z) = (0.1943:0.1943:0.2921, 0.4204:0.4204:0.6489);
    (A => Z) = (0.1859:0.1859:0.2819, 0.1859:0.1859:0.2819);
    (B => Z) = (0.1860:0.1860:0.2820, 0.1860:0.1860:0.2820);
    (C => Z) = (0.1864:0.1864:0.2827, 0.1864:0.1864:0.2827);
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
    (CLK => Z) = (0.2025:0.2025:0.3046, 0.3090:0.3090:0.4760);
    (A => Z) = (0.1917:0.1917:0.2843, 0.1917:0.1917:0.2843);
    (B => Z) = (0.1915:0.1915:0.2840, 0.1915:0.1915:0.2840);
    (S => Z) = (0.1969:0.1969:0.2949, 0.1969:0.1969:0.2949);
    (SN => Z) = (0.1966:0.1966:0.2944, 0.1966:0.1966:0.2944);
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
    (CLK => Z) = (0.1849:0.1849:0.2737, 0.3231:0.3231:0.5080);
    (A => Z) = (0.1766:0.1766:0.2587, 0.1766:0.1766:0.2587);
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
    (CLK => Z) = (0.2273:0.2273:0.3413, 0.3374:0.3374:0.5297);
    (A => Z) = (0.2232:0.2232:0.3310, 0.2232:0.2232:0.3310);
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
    (CLK => Z) = (0.1426:0.1426:0.2132, 0.3100:0.3100:0.4742);
    (A => Z) = (0.1446:0.1446:0.2077, 0.1446:0.1446:0.2077);
    (B => Z) = (0.1445:0.1445:0.2076, 0.1445:0.1445:0.2076);
    (C => Z) = (0.1445:0.1445:0.2077, 0.1445:0.1445:0.2077);
    (D => Z) = (0.1444:0.1444:0.2074, 0.1444:0.1444:0.2074);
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
    (CLK => Z) = (0.3582:0.3582:0.5464, 0.4831:0.4831:0.7769);
    (A => Z) = (0.3396:0.3396:0.5179, 0.3396:0.3396:0.5179);
    (B => Z) = (0.3395:0.3395:0.5178, 0.3395:0.3395:0.5178);
    (C => Z) = (0.3395:0.3395:0.5179, 0.3395:0.3395:0.5179);
    (D => Z) = (0.3393:0.3393:0.5175, 0.3393:0.3393:0.5175);
  endspecify
endmodule
`endcelldefine

