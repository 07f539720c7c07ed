// Track-and-hold model testbench

module daetrackhold_model_tb;
  timeunit 1ns;
  timeprecision 1fs;

  // Clock and input grid, as in the transistor benches
  localparam real PERIOD = 100.0;
  localparam real STEP = 0.1;
  localparam real PI = 3.14159265358979;

  int samples = 64;
  int cycles = 31;
  real amplitude = 0.8;
  real level = 1.65;
  real phase = 17.0;
  real read = 48.0;
  string record = "model_record.txt";

  logic clk = 1'b0;
  real vin = 1.65;
  real vcm = 1.65;
  real vout;

  daetrackhold_model dut (.clk(clk), .vin(vin), .vcm(vcm), .vout(vout));

  // Read the record's settings
  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("read=%f", read));
    void'($value$plusargs("record=%s", record));
    if (samples < 8 || cycles < 0 || 2 * cycles >= samples || read <= 0.0 || read >= PERIOD / 2)
      $fatal(1, "testbench: %0d cycles in %0d samples, read at %.3f ns, is not a record", cycles, samples, read);
  end

  // Clock, low for hold and high for track, starting in hold
  initial forever begin
    #(PERIOD / 2);
    clk = ~clk;
  end

  // Input sine on the clock grid
  // Time is copied first, since Verilator rounds $realtime inside an expression.
  initial begin
    real now;
    forever begin
      now = $realtime;
      vin = level + amplitude * $sin(2.0 * PI * cycles / (samples * PERIOD) * now + phase * PI / 180.0);
      #(STEP);
    end
  end

  // Read one sample in each hold, skipping the first
  initial begin
    int file;
    #0;
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "testbench: can't write %s", record);
    $display("testbench: %0d cycles in %0d samples, %.4f V around %.4f V, read %.3f ns into each hold",
             cycles, samples, amplitude, level, read);
    #(PERIOD + read);
    for (int index = 0; index < samples; index++) begin
      #(PERIOD);
      $fwrite(file, "%.15e\n", vout);
      if ((index + 1) % 1024 == 0)
        $display("testbench: %0d samples written", index + 1);
    end
    $fclose(file);
    $display("testbench: %0d samples in %s", samples, record);
    $finish;
  end
endmodule
