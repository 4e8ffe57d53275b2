// ======================================================================
// logic_no_summary.sv  Bench that ends without its summary line
// ======================================================================
`timescale 1ns/1ps

module logic_no_summary;

    initial begin
        #1000;
        $display("FAIL      0.001 us  stopped before the summary");
        $finish;
    end

endmodule
