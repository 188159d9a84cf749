// Macro stand-in for the logic testbenches, a table of code-1 widths against trim

// Width tables
longint w1 [0:3][0:63];
longint delay_ps = 400;
longint rise_ps = 150;
int table_index = 0;

task automatic read_table(input int index, input string plusarg);
  string file_name;
  int fd, value, found;
  if (!$value$plusargs({plusarg, "=%s"}, file_name)) begin
    $fatal(1, "no +%s", plusarg);
  end
  fd = $fopen(file_name, "r");
  if (fd == 0) begin
    $fatal(1, "can't read %s", file_name);
  end
  for (int t = 0; t < 64; t++) begin
    found = $fscanf(fd, "%d", value);
    if (found != 1 || value <= 0) begin
      $fatal(1, "%s, line %0d", file_name, t + 1);
    end
    w1[index][t] = value;
  end
  $fclose(fd);
endtask

function automatic longint width(input int index, input int trim_value, input int code_value);
  return w1[index][trim_value] / code_value + delay_ps;
endfunction

// Pulses
int pulse_serial = 0;
longint pulse_rise_t = 0, pulse_fall_t = 0;

always @(posedge set) begin
  pulse_serial++;
  if (!pd && code != 0)
    fire(pulse_serial, width(table_index, trim, code));
end

always @(negedge set) begin
  pulse_serial++;
  pulse = 1'b0;
end

task automatic fire(input int serial, input longint width_ps);
  fork
    begin
      #(rise_ps);
      if (serial == pulse_serial) pulse = 1'b1;
      #(width_ps);
      if (serial == pulse_serial) pulse = 1'b0;
    end
  join_none
endtask

always @(posedge pulse) pulse_rise_t = $time;
always @(negedge pulse) pulse_fall_t = $time;
