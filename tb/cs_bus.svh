// register bus, driven on the rising edge and sampled by the logic on the falling edge
task automatic write_register(input logic [5:0] address, input logic [31:0] data);
  @(posedge clk);
  reg_we <= 1'b1;
  reg_addr <= address;
  reg_wdata <= data;
  @(posedge clk);
  reg_we <= 1'b0;
endtask

task automatic read_register(input logic [5:0] address, output logic [31:0] data);
  reg_addr <= address;
  #1;
  data = reg_rdata;
endtask

task automatic wait_not_busy();
  logic [31:0] value;
  for (int i = 0; i < 100; i++) begin
    @(posedge clk);
    read_register(cs_pkg::ADDR_STATUS, value);
    if (!value[8])
      return;
  end
  $display("still busy after 100 cycles");
  failures++;
endtask

function automatic logic [31:0] fixed(input real value, input int fraction_bits);
  real scaled;
  scaled = value * (2.0 ** fraction_bits);
  return scaled < 0.0 ? -32'($rtoi(-scaled + 0.5)) : 32'($rtoi(scaled + 0.5));
endfunction
