// Read requests of the spectra record

`timescale 1ns / 1ns

module spectra_reader (
    input  logic clk,
    input  logic found,
    output logic rreq
);

  logic [4:0] count;

  // Request a read ten periods after FOUND and hold it for five
  always_ff @(posedge clk) begin
    if (!found) begin
      count <= 5'd0;
      rreq  <= 1'b0;
    end else if (count != 5'd31) begin
      count <= count + 5'd1;
      rreq  <= (count >= 5'd9) && (count < 5'd14);
    end else begin
      rreq <= 1'b0;
    end
  end

endmodule
