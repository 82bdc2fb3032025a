// Controller testbench
`timescale 1ps / 1ps

module tb_ctrl;
    // Analog stand-in: line, tree and detectors as delays in ps
    real period         = 1250.0;
    real coarse_step    = 85.0;
    real fine_step      = 8.0;
    real tdc_lsb        = 6.0;
    real minimum_delay  = 300.0;
    real tree_delay     = 650.0;
    real inversion_skew = 20.0;     // tree rise and fall differ
    real fine_window    = 12.0;
    real coarse_window  = 85.0;
    bit  snapshot_fault = 0;        // snapshot with no transition
    int  residue_fault = 0;         // 1: the first residue reading saturates; 2: every one does
    bit  detector_dither = 0;       // fine pair never inside its window
    bit  detector_forced = 0;       // readings set by the test

    logic        clk = 0, reg_clk = 0, reg_rst_n = 0;
    logic        fb_seen = 0, fe = 0, fl = 0, ce = 0, cl = 0;
    logic [53:0] q = '0;
    logic [31:0] fdc = '0;
    logic [3:0]  reg_addr = 0;
    logic [7:0]  reg_wdata = 0;
    logic        reg_we = 0;
    logic [27:0] ct;
    logic [15:0] ft;
    logic        inv, off, tdc, arm_c, arm_f, fb_clr, lock, lol, fhold;
    logic [4:0]  ccode, fcode;
    logic [7:0]  reg_rdata;

    okaskew_ctrl dut (.*);

    always #(4.0 * period) clk = ~clk;
    always #10150 reg_clk = ~reg_clk;

    int passed = 0, failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Loop delay and phase error
    function automatic int ones(input logic [27:0] word);
        int total = 0;
        for (int i = 0; i < 28; i++) total += word[i];
        return total;
    endfunction

    function automatic real wrap(input real x, input real modulus);
        return x - modulus * $floor(x / modulus);
    endfunction

    function automatic real loop_delay();
        return minimum_delay + tree_delay + ones(ct) * coarse_step + ones({12'd0, ft}) * fine_step
             + (inv ? period / 2.0 + inversion_skew : 0.0);
    endfunction

    // Positive error: CLK_FB rises after CLK_IN
    function automatic real phase_error();
        real e;
        e = wrap(loop_delay(), period);
        return (e > period / 2.0) ? e - period : e;
    endfunction

    function automatic logic [1:0] window_pair(input real e, input real width);
        if (e > period / 2.0 - width / 2.0 || e < -period / 2.0 + width / 2.0) return 2'b10;
        if (e < -width / 2.0) return 2'b00;
        if (e > width / 2.0)  return 2'b11;
        return 2'b01;
    endfunction

    // Fine TDC word: count ones from fdc0 up
    function automatic logic [31:0] thermometer(input int count);
        if (count < 0) count = 0;
        if (count > 32) count = 32;
        return 32'((64'd1 << count) - 1);
    endfunction

    // Analog side of each controller cycle
    real tap_delay;
    bit  residue_saturated = 0;
    int  edge_count = 0, fb_edge = -1;
    int  states_seen[12];

    always @(posedge clk) begin
        real d0, since, newest, e;
        int first;
        edge_count++;
        #100;
        tap_delay = coarse_step / 2.0;

        // Window detector, strobed once a cycle
        if (!off && !tdc && !detector_forced) begin
            e = phase_error();
            {fe, fl} = window_pair(e, fine_window);
            {ce, cl} = window_pair(e, coarse_window);
            if (detector_dither) begin
                {fe, fl} = (edge_count % 2) ? 2'b00 : 2'b11;
                {ce, cl} = 2'b01;
            end
        end

        // Feedback flag
        if (fb_clr) fb_seen = 0;
        else if (!off && !fb_seen) begin
            fb_edge = edge_count;
            fork
                #3000 fb_seen = 1;
            join_none
        end

        // Snapshot of CLK_FB along the line, CT 0 and FT 8 in TDC mode
        if (arm_c) begin
            d0 = loop_delay();
            for (int k = 0; k < 54; k++) q[k] = wrap(-k * tap_delay - d0, period) < period / 2.0;
            if (snapshot_fault) q = '1;
            residue_saturated = 0;
        end

        // Fine TDC, REF against FBR through the loaded line: 16 at zero skew, more ones
        // while CLK_FB is early; read at the end of RESIDUE, CAL and CARRY
        if (arm_f) begin
            if (residue_fault == 2 || (residue_fault == 1 && !residue_saturated)) begin
                fdc = '1;
                residue_saturated = 1;
            end else begin
                fdc = thermometer(16 + $rtoi($floor(-phase_error() / tdc_lsb + 0.5)));
            end
        end
        states_seen[dut.sequencer.state]++;
    end

    // Codes stay thermometer and match the pins
    int thermometer_errors = 0, carries_up = 0, carries_down = 0;
    int carry_moves[$];             // fine code change at each carry, signed
    logic [4:0] ccode_before = 0, fcode_before = 0;

    always @(negedge clk) begin
        if (ct !== 28'((64'd1 << ccode) - 1) || ccode > 27 || ft !== 16'((32'd1 << fcode) - 1) || fcode > 16) begin
            thermometer_errors++;
            if (thermometer_errors < 5) $display("  thermometer error: ct %h ccode %0d ft %h fcode %0d", ct, ccode, ft, fcode);
        end
        if (dut.state == 4'd10 && dut.sequencer.state == 4'd10) begin
            if (ccode == ccode_before + 1 && fcode_before == 16 && fcode == 16 - dut.sequencer.carry_ratio) carries_up++;
            if (ccode == ccode_before - 1 && fcode_before == 0 && fcode == dut.sequencer.carry_ratio) carries_down++;
            if (ccode == ccode_before + 1 && fcode_before == 16) carry_moves.push_back(int'(fcode) - 16);
            if (ccode == ccode_before - 1 && fcode_before == 0)  carry_moves.push_back(int'(fcode));
        end
        ccode_before = ccode;
        fcode_before = fcode;
    end

    // fhold protocol (design review B1); no coarse-only move while locked (B3)
    localparam logic [3:0] TRACK = 4'd10;
    int fhold_errors = 0, protocol_carries = 0, back_to_back = 0, locked_coarse_moves = 0;
    logic [4:0] ccode_last = 0, fcode_last = 0;
    logic [3:0] state_last = 0;
    logic       fhold_last = 0, lock_last = 0, carry_last = 0, off_last = 1;
    int         acquisition_carries = 0;

    task automatic protocol_error(input string what);
        fhold_errors++;
        if (fhold_errors < 5)
            $display("  fhold protocol: %s (CCODE %0d to %0d, FCODE %0d to %0d, fhold %b to %b)",
                     what, ccode_last, ccode, fcode_last, fcode, fhold_last, fhold);
    endtask

    always @(negedge clk) begin
        bit tracking, coarse_moved, fine_moved, carried, running;
        tracking     = state_last == TRACK && dut.sequencer.state == TRACK;
        running      = !off_last && !off;        // CLK_OUT ran before and after the edge
        coarse_moved = ccode != ccode_last;
        fine_moved   = fcode != fcode_last;
        carried      = running && coarse_moved && fine_moved;
        // fhold is high only around a carry: CAL and CARRY (the trial), CORRECT and TRACK
        if (fhold && !(dut.sequencer.state >= 4'd7 && dut.sequencer.state <= TRACK))
            protocol_error($sformatf("high in state %0d", dut.sequencer.state));
        if (running && coarse_moved && !fine_moved && !tracking)
            protocol_error("coarse-only move with CLK_OUT running outside TRACK");
        if (carried) begin
            protocol_carries++;
            if (!tracking) acquisition_carries++;
            if (!fhold_last) protocol_error("carry in a cycle that started with fhold low");
            if (!fhold)      protocol_error("fhold low on a carry edge");
            if (carry_last)  back_to_back++;
        end
        if (tracking && lock_last && coarse_moved && !fine_moved) locked_coarse_moves++;
        if (!fhold_last && fhold && (coarse_moved || fine_moved)) protocol_error("raised on an update edge");
        if (fhold_last && fhold && !carried) protocol_error("held high across an edge without a carry");
        carry_last = carried;
        ccode_last = ccode;
        fcode_last = fcode;
        state_last = dut.sequencer.state;
        fhold_last = fhold;
        lock_last  = lock;
        off_last   = off;
    end

    // FT rests at its middle code through WAIT_FB and CTDC (R15)
    int rest_errors = 0, rest_checks = 0;
    always @(negedge clk)
        if (dut.sequencer.state == 4'd1 || dut.sequencer.state == 4'd2) begin
            rest_checks++;
            if (fcode != 8 || ft != 16'h00ff) rest_errors++;
        end

    // Register access
    task automatic register_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge reg_clk);
        reg_addr = address; reg_wdata = data; reg_we = 1;
        @(negedge reg_clk);
        reg_we = 0;
    endtask

    task automatic register_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge reg_clk);
        reg_addr = address;
        @(negedge reg_clk);
        data = reg_rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for LOCK; report its cycle from the first CLK_FB edge
    task automatic wait_lock(input int limit, output int lock_cycle);
        lock_cycle = -1;
        for (int i = 0; i < limit && lock_cycle < 0; i++) begin
            @(posedge clk); #200;
            if (lock) lock_cycle = edge_count - fb_edge;
        end
    endtask

    // Soft reset, wait for IDLE, change the stand-in, start
    task automatic restart(input real new_period, input real new_tree);
        logic [7:0] state_value;
        register_write(0, 8'h06);
        state_value = 8'hff;
        for (int i = 0; i < 20 && state_value != 0; i++) register_read(7, state_value);
        period     = new_period;
        tree_delay = new_tree;
        cycles(4);
        register_write(0, 8'h05);
    endtask

    // Directed readings {fe, fl, ce, cl}
    localparam logic [3:0] INSIDE       = 4'b0101;
    localparam logic [3:0] FINE_EARLY   = 4'b0001;   // more delay
    localparam logic [3:0] FINE_LATE    = 4'b1101;   // less delay
    localparam logic [3:0] COARSE_EARLY = 4'b0000;
    localparam logic [3:0] COARSE_LATE  = 4'b1111;

    // One forced reading, taken at the next CLK_CTL edge; returns just after it
    task automatic reading(input logic [3:0] pair);
        {fe, fl, ce, cl} = pair;
        @(posedge clk); #200;
    endtask

    // Preset codes straight into tracking, no auto relock, readings inside;
    // returns once the skipped first cycle is over, LOCK low
    task automatic preset(input int c, input int f);
        logic [7:0] state_value;
        detector_forced = 1;
        {fe, fl, ce, cl} = INSIDE;
        register_write(0, 8'h02);
        state_value = 8'hff;
        for (int i = 0; i < 20 && state_value != 0; i++) register_read(7, state_value);
        register_write(0, 8'h10);
        register_write(2, 8'(c));
        register_write(3, 8'(f));
        register_write(0, 8'h11);
        for (int i = 0; i < 20 && !(dut.sequencer.state == TRACK && !dut.sequencer.skip); i++) begin
            @(posedge clk); #200;
        end
    endtask

    task automatic preset_lock(input int c, input int f);
        preset(c, f);
        for (int i = 0; i < 4 && !lock; i++) reading(INSIDE);
    endtask

    function automatic bit codes(input int c, input int f, input bit h);
        return ccode == c && fcode == f && fhold == h && dut.sequencer.state == TRACK;
    endfunction

    function automatic string shown();
        return $sformatf("CCODE %0d FCODE %0d fhold %b lock %b lol %b off %b", ccode, fcode, fhold, lock, lol, off);
    endfunction

    function automatic bit small_error();
        real e = phase_error();
        return e <= fine_window / 2.0 + 0.01 && e >= -fine_window / 2.0 - 0.01;
    endfunction

    logic [7:0] value;
    int lock_cycle;
    bit saw_off, saw_clear, saw_lol;

    initial begin
        #50000 reg_rst_n = 1;
        cycles(6);

        $display("registers");
        register_read(6, value);
        check(value == 8'h4b, $sformatf("ID reads %h", value));
        register_read(5, value);
        check(value == 8'h5a, $sformatf("CONFIG default reads %h (k 11, LOCK_N 2)", value));
        register_read(0, value);
        check(value == 8'h04, $sformatf("CTRL default reads %h (auto relock)", value));
        check(off && fb_clr && !tdc, "CLK_OUT parked and fb_seen held clear while idle");

        $display("acquisition");
        begin
            static real periods[6]  = '{1250.0, 1250.0, 1250.0, 1250.0, 2500.0, 2500.0};
            static real trees[6]    = '{650.0, 1275.0, 890.0, 225.0, 1100.0, 2250.0};
            static bit  expected[6] = '{0, 1, 1, 0, 0, 1};
            static string notes[6]  = '{"rising edge, direct", "falling edge, direct",
                                 "rising edge next to code 0, other polarity",
                                 "falling edge next to code 0, other polarity",
                                 "400 MHz rising edge", "400 MHz falling edge"};
            for (int n = 0; n < 6; n++) begin
                $display(" case %0d: %s, period %0.0f ps, tree %0.0f ps", n, notes[n], periods[n], trees[n]);
                restart(periods[n], trees[n]);
                wait_lock(60, lock_cycle);
                check(lock_cycle > 0 && lock_cycle <= 16, $sformatf("lock at cycle %0d", lock_cycle));
                check(inv == expected[n], $sformatf("INV %0d, CCODE %0d, FCODE %0d", inv, ccode, fcode));
                cycles(8);
                check(lock && small_error(), $sformatf("held in the fine window, error %0.1f ps", phase_error()));
                cycles(8);
                register_read(4, value);
                check(value == lock_cycle, $sformatf("LOCK_CYCLES reads %0d", value));
            end
        end

        $display("phase sweep");
        begin
            static real sweep_periods[3] = '{1250.0, 1666.0, 2500.0};
            for (int m = 0; m < 3; m++) begin
                int misses, worst;
                misses = 0;
                worst  = 0;
                for (int n = 0; n < 24; n++) begin
                    restart(sweep_periods[m], (n + 0.37) * sweep_periods[m] / 24.0);
                    wait_lock(60, lock_cycle);
                    cycles(8);
                    if (lock_cycle < 0 || lock_cycle > 16 || !lock || !small_error()) begin
                        misses++;
                        $display("  miss at tree %0.0f ps: lock cycle %0d, error %0.1f ps",
                                 tree_delay, lock_cycle, phase_error());
                    end
                    if (lock_cycle > worst) worst = lock_cycle;
                end
                check(misses == 0, $sformatf("period %0.0f ps, 24 phases: %0d misses, latest lock at cycle %0d",
                                             sweep_periods[m], misses, worst));
            end
        end

        $display("tracking and carries");
        restart(1250.0, 650.0);
        wait_lock(60, lock_cycle);
        saw_lol = 0;
        for (int i = 0; i < 150; i++) begin
            @(posedge clk);
            tree_delay -= 2.0;
            saw_lol |= lol;
        end
        cycles(6);
        check(!saw_lol && lock && small_error(), $sformatf("follows 300 ps of tree drift down, error %0.1f ps", phase_error()));
        check(carries_up > 0, $sformatf("carries up: %0d", carries_up));
        for (int i = 0; i < 150; i++) begin
            @(posedge clk);
            tree_delay += 2.0;
            saw_lol |= lol;
        end
        cycles(6);
        check(!saw_lol && lock && small_error(), $sformatf("follows 300 ps of tree drift up, error %0.1f ps", phase_error()));
        check(carries_down > 0, $sformatf("carries down: %0d", carries_down));

        $display("hold codes");
        begin
            logic [4:0] held_ccode, held_fcode;
            register_write(0, 8'h0c);
            cycles(12);
            held_ccode = ccode;
            held_fcode = fcode;
            tree_delay -= 20.0;
            cycles(10);
            check(ccode == held_ccode && fcode == held_fcode, $sformatf("codes held at %0d/%0d, error %0.1f ps",
                                                                       ccode, fcode, phase_error()));
            register_write(0, 8'h04);
            cycles(12);
            check(lock && small_error(), $sformatf("tracks again after release, error %0.1f ps", phase_error()));
        end

        $display("large step");
        register_write(1, 8'h0e);
        tree_delay += 450.0;
        saw_off = 0; saw_clear = 0; saw_lol = 0;
        for (int i = 0; i < 8; i++) begin
            @(posedge clk); #200;
            saw_lol |= lol;
            saw_off |= off;
            saw_clear |= off && ccode == 0 && fcode == 8 && !inv;
        end
        check(saw_lol && saw_off && saw_clear, "LOL, CLK_OUT parked, codes cleared");
        wait_lock(60, lock_cycle);
        check(lock_cycle > 0 && lock_cycle <= 16, $sformatf("relock at cycle %0d", lock_cycle));
        cycles(16);
        check(lock && !lol && small_error(), $sformatf("relocked, error %0.1f ps", phase_error()));
        register_read(1, value);
        check(value[1] == 1, $sformatf("STATUS %h keeps the LOL flag", value));
        register_write(1, 8'h02);
        cycles(4);
        register_read(1, value);
        check(value[1] == 0, $sformatf("STATUS %h after clearing LOL", value));

        $display("end of range");
        restart(1250.0, 650.0);
        wait_lock(60, lock_cycle);
        check(lock && inv == 0, $sformatf("locked at CCODE %0d INV %0d", ccode, inv));
        saw_lol = 0;
        for (int i = 0; i < 200 && !saw_lol; i++) begin
            @(posedge clk); #200;
            tree_delay += 3.0;
            saw_lol |= lol;
        end
        check(saw_lol && dut.sequencer.flip, "LOL at the short end, other polarity next");
        wait_lock(60, lock_cycle);
        cycles(6);
        check(lock && inv == 1 && small_error(), $sformatf("relocked with INV %0d at CCODE %0d, error %0.1f ps", inv, ccode, phase_error()));

        $display("manual preset");
        register_write(0, 8'h06);
        cycles(12);
        tree_delay = 650.0;
        register_write(0, 8'h14);
        register_write(2, 8'd3);
        register_write(3, 8'd2);
        register_write(0, 8'h15);
        begin
            static bit loaded = 0;
            for (int i = 0; i < 20 && !loaded; i++) begin
                @(posedge clk); #200;
                loaded = !off;
            end
            check(loaded && ccode == 3 && fcode == 2 && !tdc && !inv && dut.state == 4'd10,
                  $sformatf("preset loaded into tracking: CCODE %0d FCODE %0d, error %0.1f ps", ccode, fcode, phase_error()));
        end
        cycles(12);
        check(lock && small_error(), $sformatf("locked from the preset, FCODE %0d, error %0.1f ps", fcode, phase_error()));
        register_write(0, 8'h04);

        $display("calibration: K and M measured");
        restart(1250.0, 650.0);
        wait_lock(60, lock_cycle);
        cycles(6);
        register_read(9, value);
        check(value >= 10 && value <= 12, $sformatf("K reads %0d eighths (6 ps LSB, 8 ps step: 10.7)", value));
        register_read(8, value);
        check(value >= 10 && value <= 11, $sformatf("M reads %0d (85 ps over 8 ps: 10.6)", value));
        register_read(1, value);
        check(value[3] == 0, $sformatf("STATUS %h: no CAL_ERR", value));

        $display("calibration error: K out of range");
        tdc_lsb = 2.5;                           // K 25.6 eighths, over 2 K0
        restart(1250.0, 650.0);
        wait_lock(80, lock_cycle);
        check(lock, $sformatf("locks (at cycle %0d from the last start) with K0", lock_cycle));
        cycles(6);
        register_read(9, value);
        check(value == 11, $sformatf("K reads K0 %0d", value));
        register_read(1, value);
        check(value[3] == 1, $sformatf("STATUS %h flags CAL_ERR", value));
        tdc_lsb = 6.0;
        register_write(1, 8'h08);
        cycles(4);
        register_read(1, value);
        check(value[3] == 0, $sformatf("STATUS %h after clearing CAL_ERR", value));

        $display("calibration error: M out of range");
        register_write(8, 8'd4);                 // M0 4 against 10.6 on the die: over 2 M0
        restart(1250.0, 650.0);
        wait_lock(80, lock_cycle);
        cycles(10);
        register_read(8, value);
        check(value == 4, $sformatf("M reads M0 %0d", value));
        register_read(1, value);
        check(value[3] == 1 && (lock || value[1]), $sformatf("STATUS %h flags CAL_ERR; LOCK %0d or LOL", value, lock));
        register_write(8, 8'd11);
        register_write(1, 8'h0a);
        cycles(4);

        $display("saturated residue");
        residue_fault = 1;
        restart(1250.0, 650.0);
        wait_lock(60, lock_cycle);
        check(lock_cycle > 0 && lock_cycle <= 16 && residue_saturated,
              $sformatf("one saturated reading, read again: lock at cycle %0d", lock_cycle));
        register_read(1, value);
        check(value[2] == 0, $sformatf("STATUS %h: no RANGE_ERR", value));
        residue_fault = 2;
        restart(1250.0, 650.0);
        cycles(40);
        register_read(1, value);
        check(value[2] == 1 && !lock, $sformatf("saturated twice: STATUS %h flags RANGE_ERR", value));
        residue_fault = 0;
        wait_lock(60, lock_cycle);
        check(lock, "acquires again once the residue is in range");
        register_write(1, 8'h04);
        cycles(4);

        $display("range error");
        snapshot_fault = 1;
        restart(1250.0, 650.0);
        cycles(40);
        register_read(1, value);
        check(value[2] == 1 && !lock, $sformatf("STATUS %h flags RANGE_ERR", value));
        snapshot_fault = 0;
        wait_lock(60, lock_cycle);
        check(lock, "acquires again once the snapshot has a transition");

        $display("lock timeout");
        detector_dither = 1;
        restart(1250.0, 650.0);
        saw_lol = 0;
        for (int i = 0; i < 40 && !saw_lol; i++) begin
            @(posedge clk); #200;
            saw_lol |= lol;
        end
        check(saw_lol && edge_count - fb_edge == 17, $sformatf("LOL at cycle %0d without lock", edge_count - fb_edge));
        detector_dither = 0;
        wait_lock(60, lock_cycle);
        check(lock, "locks once the detector settles");

        $display("carries at a written ratio");
        begin
            int ups, downs, wrong;
            coarse_step = 72.0;                  // nine fine steps of 8 ps
            register_write(8, 8'd9);
            cycles(30);
            register_read(8, value);
            check(value == 8'd9, $sformatf("CARRY reads %0d once written", value));
            restart(1250.0, 650.0);
            wait_lock(60, lock_cycle);
            check(lock, $sformatf("locked at CCODE %0d FCODE %0d", ccode, fcode));
            register_read(8, value);
            check(value == 8'd9, $sformatf("CARRY reads M %0d measured in acquisition (72 ps over 8 ps)", value));
            carry_moves.delete();
            saw_lol = 0;
            for (int i = 0; i < 60; i++) begin
                @(posedge clk);
                tree_delay += 2.0;
                saw_lol |= lol;
            end
            for (int i = 0; i < 60; i++) begin
                @(posedge clk);
                tree_delay -= 2.0;
                saw_lol |= lol;
            end
            cycles(6);
            ups = 0; downs = 0; wrong = 0;
            foreach (carry_moves[i]) begin
                if (carry_moves[i] == -9) ups++;
                else if (carry_moves[i] == 9) downs++;
                else wrong++;
            end
            check(ups > 0 && downs > 0 && wrong == 0,
                  $sformatf("carries by 9 fine steps: %0d up, %0d down, %0d by another count", ups, downs, wrong));
            check(!saw_lol && lock && small_error(), $sformatf("lock held across them, error %0.1f ps", phase_error()));
            register_write(8, 8'd0);
            cycles(30);
            register_read(8, value);
            check(value == 8'd1, $sformatf("CARRY 0 reads back as %0d", value));
            register_write(8, 8'd40);
            cycles(30);
            register_read(8, value);
            check(value == 8'd16, $sformatf("CARRY 40 reads back as %0d", value));
            register_write(8, 8'd11);
            coarse_step = 85.0;
        end

        $display("locked readings outside the coarse window (B3)");
        preset_lock(5, 8);
        check(lock && codes(5, 8, 0), $sformatf("locked at the preset: %s", shown()));
        reading(COARSE_EARLY);
        check(lock && !lol && codes(5, 9, 0), $sformatf("coarse early: one fine step up, %s", shown()));
        reading(INSIDE);
        reading(COARSE_LATE);
        check(lock && !lol && codes(5, 8, 0), $sformatf("coarse late: one fine step down, %s", shown()));
        reading(INSIDE);
        preset_lock(5, 16);
        reading(COARSE_EARLY);
        check(lock && codes(5, 16, 1), $sformatf("coarse early at fine 16: fhold raised, codes held, %s", shown()));
        reading(FINE_EARLY);
        check(lock && codes(6, 5, 1), $sformatf("carry up with fhold already high, %s", shown()));
        reading(INSIDE);
        check(lock && codes(6, 5, 0), $sformatf("fhold low one cycle later, %s", shown()));
        preset_lock(5, 0);
        reading(COARSE_LATE);
        check(lock && codes(5, 0, 1), $sformatf("coarse late at fine 0: fhold raised, codes held, %s", shown()));
        reading(FINE_LATE);
        check(lock && codes(4, 11, 1), $sformatf("carry down with fhold already high, %s", shown()));
        reading(INSIDE);
        check(lock && codes(4, 11, 0), $sformatf("fhold low one cycle later, %s", shown()));

        $display("two coarse-outside readings while locked (B3)");
        begin
            static logic [3:0] first[4]  = '{COARSE_EARLY, COARSE_LATE, COARSE_EARLY, COARSE_EARLY};
            static logic [3:0] second[4] = '{COARSE_EARLY, COARSE_LATE, COARSE_LATE, COARSE_EARLY};
            static int         fine[4]   = '{8, 8, 8, 16};
            for (int n = 0; n < 4; n++) begin
                bit kept;
                preset_lock(5, fine[n]);
                kept = lock && ccode == 5;
                reading(first[n]);
                kept &= ccode == 5 && lock && !lol;
                reading(second[n]);
                check(kept && lol && !lock && off && !fhold && ccode == 5,
                      $sformatf("readings %b %b from fine %0d: LOL, parked, CT never moved: %s",
                                first[n], second[n], fine[n], shown()));
                reading(INSIDE);
                check(off && ccode == 0 && fcode == 8 && !fhold, $sformatf("codes cleared while parked, FT at 8: %s", shown()));
            end
        end

        $display("coarse priority before lock");
        preset(5, 8);
        reading(COARSE_EARLY);
        check(!lock && codes(6, 8, 0), $sformatf("coarse early: CT up at once, %s", shown()));
        reading(COARSE_LATE);
        check(!lock && codes(5, 8, 0), $sformatf("coarse late: CT down at once, %s", shown()));
        reading(COARSE_LATE);
        check(!lock && !lol && codes(4, 8, 0), $sformatf("no LOL from coarse readings before lock, %s", shown()));

        $display("fhold protocol");
        preset(5, 16);
        reading(FINE_EARLY);
        check(!lock && codes(5, 16, 1), $sformatf("before lock too: a carry asked for raises fhold first, %s", shown()));
        reading(FINE_EARLY);
        check(codes(6, 5, 1), $sformatf("then carries, %s", shown()));
        preset_lock(5, 16);
        reading(FINE_EARLY);
        reading(INSIDE);
        check(lock && codes(5, 16, 0), $sformatf("raised, then a reading inside: no carry, fhold low, %s", shown()));
        reading(FINE_EARLY);
        reading(FINE_LATE);
        check(lock && codes(5, 15, 0), $sformatf("raised, then a fine step down with fhold dropping, %s", shown()));
        reading(FINE_LATE);
        check(lock && codes(5, 14, 0), $sformatf("a fine-only step leaves fhold low, %s", shown()));
        register_write(8, 8'd16);
        preset_lock(5, 16);
        reading(FINE_EARLY);
        reading(FINE_EARLY);
        check(lock && codes(6, 0, 1), $sformatf("M 16: carry up, %s", shown()));
        reading(FINE_LATE);
        check(lock && codes(5, 16, 1), $sformatf("back-to-back carry down, fhold still high, %s", shown()));
        reading(FINE_LATE);
        check(lock && codes(5, 15, 0), $sformatf("fine step, fhold dropped, %s", shown()));
        register_write(8, 8'd11);
        detector_forced = 0;
        register_write(0, 8'h06);

        check(fhold_errors == 0 && protocol_carries > 0 && back_to_back > 0,
              $sformatf("fhold protocol at every TRACK edge: %0d carries, %0d back to back, %0d errors",
                        protocol_carries, back_to_back, fhold_errors));
        check(locked_coarse_moves == 0, $sformatf("no coarse-only move while locked (%0d)", locked_coarse_moves));
        check(thermometer_errors == 0, $sformatf("codes thermometer at every edge (%0d errors)", thermometer_errors));
        check(acquisition_carries > 0, $sformatf("acquisition's carries under the same protocol: %0d", acquisition_carries));
        check(rest_errors == 0 && rest_checks > 0,
              $sformatf("FT at 8 through WAIT_FB and CTDC (%0d cycles, %0d errors)", rest_checks, rest_errors));
        begin
            string missing = "";
            foreach (states_seen[n]) if (states_seen[n] == 0) missing = {missing, $sformatf(" %0d", n)};
            check(missing == "", $sformatf("every state visited (missing:%s)", missing));
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial if ($test$plusargs("trace"))
        forever @(posedge clk) #300 $display("    %0d state %0d off %b tdc %b arm %b%b fb %b q0 %b c %0d f %0d inv %b fe%b%b ce%b%b fdc %0d lock %b lol %b err %0.1f",
            edge_count, dut.state, off, tdc, arm_c, arm_f, fb_seen, q[0], ccode, fcode, inv, fe, fl, ce, cl, $countones(fdc), lock, lol, phase_error());

    initial begin
        #20ms;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end
endmodule
