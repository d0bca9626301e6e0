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
    (CLK => Z) = (0.1681:0.1681:0.2509, 0.2949:0.2949:0.4541);
    (A => Z) = (0.1608:0.1608:0.2345, 0.1608:0.1608:0.2345);
    (B => Z) = (0.1659:0.1659:0.2447, 0.1659:0.1659:0.2447);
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
    (CLK => Z) = (0.1929:0.1929:0.2897, 0.2924:0.2924:0.4508);
    (A => Z) = (0.1826:0.1826:0.2691, 0.1826:0.1826:0.2691);
    (B => Z) = (0.1875:0.1875:0.2793, 0.1875:0.1875:0.2793);
    (C => Z) = (0.1556:0.1556:0.2243, 0.1556:0.1556:0.2243);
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
    (CLK => Z) = (0.2268:0.2268:0.3426, 0.3715:0.3715:0.5836);
    (A => Z) = (0.2163:0.2163:0.3230, 0.2163:0.2163:0.3230);
    (B => Z) = (0.2216:0.2216:0.3339, 0.2216:0.2216:0.3339);
    (C => Z) = (0.1893:0.1893:0.2778, 0.1893:0.1893:0.2778);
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
    (CLK => Z) = (0.2200:0.2200:0.3314, 0.3290:0.3290:0.5175);
    (A => Z) = (0.2051:0.2051:0.3054, 0.2051:0.2051:0.3054);
    (B => Z) = (0.2113:0.2113:0.3175, 0.2113:0.2113:0.3175);
    (C => Z) = (0.2051:0.2051:0.3053, 0.2051:0.2051:0.3053);
    (D => Z) = (0.2111:0.2111:0.3170, 0.2111:0.2111:0.3170);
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
    (CLK => Z) = (0.3541:0.3541:0.5403, 0.4473:0.4473:0.7208);
    (A => Z) = (0.3412:0.3412:0.5167, 0.3412:0.3412:0.5167);
    (B => Z) = (0.3469:0.3469:0.5280, 0.3469:0.3469:0.5280);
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
    (A => Z) = (0.1549:0.1549:0.2241, 0.1753:0.1753:0.2524);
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
    (CLK => Z) = (0.2497:0.2497:0.3804, 0.2147:0.2147:0.3178);
    (A => Z) = (0.2430:0.2430:0.3702, 0.2430:0.2430:0.3702);
    (BN => Z) = (0.2346:0.2346:0.3563, 0.2346:0.2346:0.3563);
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
    (CLK => Z) = (0.1943:0.1943:0.2921, 0.3985:0.3985:0.6170);
    (A => Z) = (0.1859:0.1859:0.2819, 0.1859:0.1859:0.2819);
    (B => Z) = (0.1814:0.1814:0.2726, 0.1814:0.1814:0.2726);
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
    (CLK => Z) = (0.1984:0.1984:0.2997, 0.2815:0.2815:0.4339);
    (A => Z) = (0.1908:0.1908:0.2826, 0.1908:0.1908:0.2826);
    (B => Z) = (0.1908:0.1908:0.2824, 0.1908:0.1908:0.2824);
    (S => Z) = (0.1953:0.1953:0.2921, 0.1953:0.1953:0.2921);
    (SN => Z) = (0.1951:0.1951:0.2916, 0.1951:0.1951:0.2916);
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
    (CLK => Z) = (0.1849:0.1849:0.2737, 0.3165:0.3165:0.4987);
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
    (CLK => Z) = (0.2273:0.2273:0.3413, 0.3307:0.3307:0.5202);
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
    (CLK => Z) = (0.1398:0.1398:0.2082, 0.3216:0.3216:0.4979);
    (A => Z) = (0.1408:0.1408:0.2019, 0.1408:0.1408:0.2019);
    (B => Z) = (0.1407:0.1407:0.2017, 0.1407:0.1407:0.2017);
    (C => Z) = (0.1408:0.1408:0.2018, 0.1408:0.1408:0.2018);
    (D => Z) = (0.1407:0.1407:0.2016, 0.1407:0.1407:0.2016);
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
    (CLK => Z) = (0.3582:0.3582:0.5464, 0.4632:0.4632:0.7489);
    (A => Z) = (0.3396:0.3396:0.5179, 0.3396:0.3396:0.5179);
    (B => Z) = (0.3395:0.3395:0.5178, 0.3395:0.3395:0.5178);
    (C => Z) = (0.3395:0.3395:0.5179, 0.3395:0.3395:0.5179);
    (D => Z) = (0.3393:0.3393:0.5175, 0.3393:0.3393:0.5175);
  endspecify
endmodule
`endcelldefine

