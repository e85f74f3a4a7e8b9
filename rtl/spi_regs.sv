// SPI slave (mode 0, 40-bit frames) and the register file.
module spi_regs (
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        mosi,
  output logic        miso,
  input  logic        clk_lg,
  input  logic        rst_lg_n,
  input  logic [31:0] status,             // clk_lg
  input  logic [31:0] fcount,             // clk_lg
  input  logic [31:0] phmon,              // clk_lg
  output logic [31:0] ctrl,               // clk_lg copy
  output logic [31:0] cfg,                // clk_lg copy
  output logic        restart             // clk_lg, one cycle
);
  localparam logic [31:0] CTRL_RESET = 32'h0000_0101;  // enabled, band value 32
  localparam logic [31:0] CFG_RESET  = 32'h1C80_0D57;  // windows 128 and 32, tolerances 1 and 3, 512 steps, alarms 96 and 1
  localparam int          RESTART    = 13;

  // FRAME, sclk
  // The frame logic is reset by cs_n, and the registers by rst_n alone: sclk does not run at
  // reset, so their release is not synchronised to it.
  logic        frame_rst_n;
  logic [5:0]  bit_count;
  logic [38:0] shift_in;
  logic [31:0] shift_out;
  logic [39:0] frame;
  logic [31:0] ctrl_spi, cfg_spi;
  logic        write_tog, restart_tog;
  logic [31:0] status_hold, fcount_hold, phmon_hold;

  assign frame_rst_n = rst_n && !cs_n;
  assign frame       = {shift_in, mosi};
  assign miso        = !cs_n && shift_out[31];

  always_ff @(posedge sclk or negedge frame_rst_n)
    if (!frame_rst_n) begin
      bit_count <= '0;
      shift_in  <= '0;
    end else begin
      shift_in <= frame[38:0];
      if (bit_count != 6'd40) bit_count <= bit_count + 6'd1;
    end

  // Write on the last rising edge of a write frame.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      ctrl_spi    <= CTRL_RESET;
      cfg_spi     <= CFG_RESET;
      write_tog   <= 1'b0;
      restart_tog <= 1'b0;
    end else if (!cs_n && bit_count == 6'd39 && !frame[39]) begin
      case (frame[38:32])
        7'd0: begin
          ctrl_spi  <= frame[31:0] & ~(32'd1 << RESTART);
          write_tog <= !write_tog;
          if (frame[RESTART]) restart_tog <= !restart_tog;
        end
        7'd1: begin
          cfg_spi   <= frame[31:0];
          write_tog <= !write_tog;
        end
        default: ;
      endcase
    end

  // Read data is loaded on the falling edge after the command byte.
  always_ff @(negedge sclk or negedge frame_rst_n)
    if (!frame_rst_n)
      shift_out <= '0;
    else if (bit_count == 6'd8 && shift_in[7])
      case (shift_in[6:0])
        7'd0:    shift_out <= ctrl_spi;
        7'd1:    shift_out <= cfg_spi;
        7'd2:    shift_out <= status_hold;
        7'd3:    shift_out <= fcount_hold;
        7'd4:    shift_out <= phmon_hold;
        default: shift_out <= '0;
      endcase
    else
      shift_out <= {shift_out[30:0], 1'b0};

  // REGISTERS, clk_lg
  // ctrl_spi and cfg_spi change only at the end of a frame, so each is copied whole once the
  // write toggle has crossed. The read copies hold still while cs_n is low.
  logic write_lg, write_last, restart_lg, restart_last, cs_lg;

  sync_bit u_write_sync   (.clk(clk_lg), .rst_n(rst_lg_n), .d(write_tog),   .q(write_lg));
  sync_bit u_restart_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(restart_tog), .q(restart_lg));
  sync_bit u_cs_sync      (.clk(clk_lg), .rst_n(rst_lg_n), .d(!cs_n),       .q(cs_lg));

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) begin
      write_last   <= 1'b0;
      restart_last <= 1'b0;
      restart      <= 1'b0;
      ctrl         <= CTRL_RESET;
      cfg          <= CFG_RESET;
      status_hold  <= '0;
      fcount_hold  <= '0;
      phmon_hold   <= '0;
    end else begin
      write_last   <= write_lg;
      restart_last <= restart_lg;
      restart      <= restart_lg != restart_last;
      if (write_lg != write_last) begin
        ctrl <= ctrl_spi;
        cfg  <= cfg_spi;
      end
      if (!cs_lg) begin
        status_hold <= status;
        fcount_hold <= fcount;
        phmon_hold  <= phmon;
      end
    end
endmodule
