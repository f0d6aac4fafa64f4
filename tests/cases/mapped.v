// One inverter: a two-input gate would need a NAND or NOR class that no written library has yet.
module mapped (input a, output y);
  assign y = ~a;
endmodule
