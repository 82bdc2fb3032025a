// Controller wrapper for ngspice d_cosim
`timescale 1ps/1ps

// The Icarus shim keeps one 32-bit word a port, so no port is wider than 32
// bits. d_cosim fills the ports in declaration order, the first node of each
// port its MSB; benches/deck.py (COSIM_INPUTS, COSIM_OUTPUTS) holds the same
// layout and builds the node lists from it.
//
// COSIM_LOOPBACK replaces the controller by a copy of input bits to output
// bits, for the bridge and port-layout test (tests/test_cosim.py).
module ctrl_cosim (
  input  logic [7:0]  in_control,   // reg_clk cl ce fl fe fb_seen rst_n clk
  input  logic [26:0] in_q_low,     // q[26:0]
  input  logic [26:0] in_q_high,    // q[53:27]
  input  logic [31:0] in_fdc,       // fdc[31:0]
  output logic [27:0] out_ct,       // ct[27:0]
  output logic [15:0] out_ft,       // ft[15:0]
  output logic [8:0]  out_control,  // fhold lol lock fb_clr arm_f arm_c tdc off inv
  output logic [9:0]  out_codes,    // fcode[4:0] ccode[4:0]
  output logic [1:0]  out_status,   // preset_applied preset_failed
  output logic [3:0]  out_state     // the sequencer's state, a monitor
);
  logic        clk, fb_seen, fe, fl, ce, cl, reg_clk, bench_rst_n;
  logic [53:0] q;
  logic [31:0] fdc;

  assign {reg_clk, cl, ce, fl, fe, fb_seen, bench_rst_n, clk} = in_control;
  assign q   = {in_q_high, in_q_low};
  assign fdc = in_fdc;

  logic [27:0] ct;
  logic [15:0] ft;
  logic        inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol, fhold;
  logic [4:0]  ccode, fcode;
  logic        preset_applied, preset_failed;
  logic [3:0]  state;

  assign out_ct      = ct;
  assign out_ft      = ft;
  assign out_control = {fhold, lol, lock, fb_clr, arm_f, arm_c, tdc, off, inv};
  assign out_codes   = {fcode, ccode};
  assign out_status  = {preset_applied, preset_failed};
  assign out_state   = state;

`ifdef COSIM_LOOPBACK
  // Each output bit copies one named input bit, or two through an XOR where the
  // inputs outnumber the outputs or the control bits run out (the test holds the same map)
  assign ct = {q[27:14], q[13:0] ^ q[41:28]};
  assign ft = {q[53:42] ^ fdc[31:20], fdc[3:0]};
  assign {inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol} = {clk, bench_rst_n, fb_seen, fe, fl, ce, cl, reg_clk};
  assign fhold = clk ^ reg_clk;
  assign ccode = fdc[8:4];
  assign fcode = fdc[13:9];
  assign preset_applied = fdc[14];
  assign preset_failed  = fdc[15];
  assign state = fdc[19:16];
`else
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;

  okaskew_ctrl ctrl (
    .clk(clk), .reg_rst_n(bench_rst_n), .fb_seen(fb_seen),
    .fe(fe), .fl(fl), .ce(ce), .cl(cl), .q(q), .fdc(fdc),
    .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .ct(ct), .ft(ft), .inv(inv), .off(off), .tdc(tdc), .arm_c(arm_c), .arm_f(arm_f),
    .fb_clr(fb_clr), .lock(lock), .lol(lol), .fhold(fhold), .ccode(ccode), .fcode(fcode),
    .reg_rdata(reg_rdata)
  );
  assign state = ctrl.state;

  // Register writes a driver would make after reset
`ifndef PRESET_CCODE
  `define PRESET_CCODE 0
`endif
`ifndef PRESET_FCODE
  `define PRESET_FCODE 0
`endif
`ifndef PRESET_INV
  `define PRESET_INV 0
`endif
`ifndef PRESET_CARRY
  `define PRESET_CARRY 11
`endif
`ifdef PRESET_AT_RESET
  // Start in tracking at the preset codes: the loop bench's transistor run begins where the
  // model's settling run ends. The sequencer and both code registers take the preset as their
  // state on the controller's own reset release, so the register transfer's 120 ns is not spent.
  // A carry ratio deposited here is the one the tracking carries use.
  localparam logic [27:0] PRESET_CT = 28'((64'd1 << `PRESET_CCODE) - 1);
  localparam logic [15:0] PRESET_FT = 16'((64'd1 << `PRESET_FCODE) - 1);

  initial begin
    @(posedge ctrl.rst_n);
    #1;
    force ctrl.sequencer.state       = 4'd10;
    force ctrl.sequencer.ccode       = 5'(`PRESET_CCODE);
    force ctrl.sequencer.fcode       = 5'(`PRESET_FCODE);
    force ctrl.sequencer.inv         = 1'(`PRESET_INV);
    force ctrl.sequencer.carry_ratio = 5'(`PRESET_CARRY);
    force ctrl.sequencer.manual_run  = 1'b1;
    force ctrl.sequencer.off         = 1'b0;
    force ctrl.sequencer.fb_clr      = 1'b0;
    force ctrl.coarse_register.code  = PRESET_CT;
    force ctrl.fine_register.code    = PRESET_FT;
    #1;
    release ctrl.sequencer.state;
    release ctrl.sequencer.ccode;
    release ctrl.sequencer.fcode;
    release ctrl.sequencer.inv;
    release ctrl.sequencer.carry_ratio;
    release ctrl.sequencer.manual_run;
    release ctrl.sequencer.off;
    release ctrl.sequencer.fb_clr;
    release ctrl.coarse_register.code;
    release ctrl.fine_register.code;
  end
`endif

`ifdef MANUAL_PRESET
  localparam int N_WRITES = 4;
`else
  localparam int N_WRITES = 1;
`endif
  localparam logic [3:0] READ_CCODE = 4'd2, READ_IDENT = 4'd6;
  localparam logic [7:0] IDENT = 8'h4b;

  logic [11:0] script [N_WRITES];
  initial begin
`ifdef MANUAL_PRESET
    script[0] = {4'd8, 8'(`PRESET_CARRY)};                // CARRY: fine steps in a coarse step
    script[1] = {4'd2, 8'(`PRESET_CCODE)};
    script[2] = {4'd3, 8'(`PRESET_FCODE)};
    script[3] = {4'd0, 8'h15 | (8'(`PRESET_INV) << 5)};  // CTRL: manual, auto relock, start
`else
    script[0] = {4'd0, 8'h05};                            // CTRL: auto relock, start
`endif
  end

  // The register block leaves its own synchronised reset two reg_clk edges after
  // bench_rst_n, and a write before that is lost (design review A1). So the
  // script reads ID until it answers, then writes one register a reg_clk cycle;
  // with a preset it then polls STATE until TRACK and reads CCODE back. The
  // bench checks FCODE on the deck, since tracking may move it before a read.
  localparam logic [3:0] READ_STATE = 4'd7;
  localparam logic [7:0] TRACK = 8'd10;
  typedef enum logic [2:0] {PROBE, WRITE, POLL_STATE, READ_COARSE, CHECK_COARSE, DONE} phase_t;
  phase_t     phase;
`ifdef PRESET_AT_RESET
  localparam phase_t FIRST_PHASE = DONE;                  // no writes: the preset is the reset state
`else
  localparam phase_t FIRST_PHASE = PROBE;
`endif
  logic [5:0] step;
  logic [9:0] polls;

  always_ff @(posedge reg_clk or negedge bench_rst_n)
    if (!bench_rst_n) begin
      phase <= FIRST_PHASE;                               // reg_addr rests on ID
      step <= '0;
      polls <= '0;
      reg_we <= 1'b0;
      reg_addr <= READ_IDENT;
      reg_wdata <= '0;
      preset_applied <= 1'b0;
      preset_failed <= 1'b0;
    end else begin
      reg_we <= 1'b0;
      case (phase)
        PROBE:
          if (reg_rdata == IDENT) phase <= WRITE;
        WRITE:
          if (step < N_WRITES) begin
            reg_we <= 1'b1;
            {reg_addr, reg_wdata} <= script[step];
            step <= step + 1'b1;
          end else begin
`ifdef MANUAL_PRESET
            reg_addr <= READ_STATE;
            phase <= POLL_STATE;
`else
            preset_applied <= 1'b1;
            phase <= DONE;
`endif
          end
        POLL_STATE: begin
          polls <= polls + 1'b1;
          if (reg_rdata == TRACK) begin
            reg_addr <= READ_CCODE;
            phase <= READ_COARSE;
          end else if (&polls) begin
            preset_failed <= 1'b1;
            phase <= DONE;
          end
        end
        READ_COARSE: phase <= CHECK_COARSE;               // the address change reaches read data
        CHECK_COARSE: begin
          if (reg_rdata == 8'(`PRESET_CCODE)) preset_applied <= 1'b1;
          else                                preset_failed <= 1'b1;
          phase <= DONE;
        end
        default: ;
      endcase
    end
`endif
endmodule
