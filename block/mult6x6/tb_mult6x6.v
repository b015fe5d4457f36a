// Every input pair of the 6x6 multiplier against a * b; DUT names the module under test.
`timescale 1ns/1ps

module tb_mult6x6;
  reg [5:0] a, b;
  wire [11:0] p;
  integer i, j, wrong;

  `DUT dut (.a(a), .b(b), .p(p));

  initial begin
    wrong = 0;
    for (i = 0; i < 64; i = i + 1) begin
      for (j = 0; j < 64; j = j + 1) begin
        a = i;
        b = j;
        #10;
        if (p !== i * j) begin
          if (wrong == 0)
            $display("FAIL: first wrong pair a = %0d, b = %0d: p = %0d, expected %0d", i, j, p, i * j);
          wrong = wrong + 1;
        end
      end
    end
    if (wrong == 0)
      $display("PASS: 4096 of 4096 pairs");
    else
      $display("FAIL: %0d of 4096 pairs wrong", wrong);
    $finish;
  end
endmodule
