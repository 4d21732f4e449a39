//------------------------------------------------------------------------------
// model_transition_tb.sv   One critical-transition run of tsar_model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_transition_tb;

    logic       smp, smp_cal, clkc, swh, cmp;
    logic [8:0] swp, swn;
    logic [3:0] trim;
    real        vinp, vinn;

    tsar_model dut (
        .smp(smp), .smp_cal(smp_cal), .clkc(clkc), .swp(swp), .swn(swn), .swh(swh),
        .trim(trim), .vinp(vinp), .vinn(vinn), .cmp(cmp)
    );

    //--------------------------------------------------------------------------
    // schedule
    //--------------------------------------------------------------------------
    // One line a run: index, trim code, input of each side (V), then in ns
    // the end of tracking, the eight switchings swp8 swn8 swp7 swn7 swp6
    // swn6 swp5 swn5, the five strobes and the half period. A switching
    // after the last strobe stays at vcm.
    string  schedule;
    integer run;
    integer file;
    integer index;
    integer code;
    real    level_p, level_n, tracked, half_period;
    real    switch_at [0:7];
    real    strobe_at [1:5];

    task automatic read_schedule;
        integer found;
        integer fields;
        found = 0;
        file = $fopen(schedule, "r");
        if (file == 0) $fatal(1, "model_transition_tb: cannot open %s", schedule);
        while (!found && !$feof(file)) begin
            fields = $fscanf(file, "%d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n",
                index, code, level_p, level_n, tracked,
                switch_at[0], switch_at[1], switch_at[2], switch_at[3],
                switch_at[4], switch_at[5], switch_at[6], switch_at[7],
                strobe_at[1], strobe_at[2], strobe_at[3], strobe_at[4], strobe_at[5],
                half_period);
            if (fields != 19) $fatal(1, "model_transition_tb: unreadable schedule line");
            if (index == run) found = 1;
        end
        $fclose(file);
        if (!found) $fatal(1, "model_transition_tb: run %0d is not in %s", run, schedule);
    endtask

    //--------------------------------------------------------------------------
    // stimulus
    //--------------------------------------------------------------------------
    // Each control changes at the middle of the transistor run's 0.5 ns edge.
    // The strobe rises at the transistor run's read, 0.1 ns before its strobe,
    // so that the model's latched top plates are the ones the deck reads.
    task automatic switch_bit(input integer which, input real at);
        #(at - $realtime);
        case (which)
            0: swp[8] = 1'b1;
            1: swn[8] = 1'b1;
            2: swp[7] = 1'b1;
            3: swn[7] = 1'b1;
            4: swp[6] = 1'b1;
            5: swn[6] = 1'b1;
            6: swp[5] = 1'b1;
            7: swn[5] = 1'b1;
        endcase
    endtask

    task automatic strobe(input integer number, input real at);
        #(at - $realtime);
        clkc = 1'b1;
        #0.001;
        $display("top %0d %.9e", number, dut.top_p - dut.top_n);
        #(half_period - 0.001);
        clkc = 1'b0;
    endtask

    real event_time [0:12];
    integer event_kind [0:12];

    initial begin
        if (!$value$plusargs("schedule=%s", schedule))
            $fatal(1, "model_transition_tb: no +schedule");
        if (!$value$plusargs("run=%d", run))
            $fatal(1, "model_transition_tb: no +run");
        read_schedule();

        smp     = 1'b1;
        smp_cal = 1'b0;
        clkc    = 1'b0;
        swh     = 1'b0;
        swp     = '0;
        swn     = '0;
        trim    = code[3:0];
        vinp    = level_p;
        vinn    = level_n;

        #(tracked + 0.25);
        smp = 1'b0;

        // switchings and strobes in time order
        for (int k = 0; k < 8; k++) begin
            event_time[k] = switch_at[k] + 0.25;
            event_kind[k] = k;
        end
        for (int k = 1; k <= 5; k++) begin
            event_time[7 + k] = strobe_at[k];
            event_kind[7 + k] = 7 + k;
        end
        for (int i = 0; i < 13; i++) begin
            for (int j = i + 1; j < 13; j++) begin
                if (event_time[j] < event_time[i]) begin
                    real time_swap;
                    integer kind_swap;
                    time_swap = event_time[i];
                    event_time[i] = event_time[j];
                    event_time[j] = time_swap;
                    kind_swap = event_kind[i];
                    event_kind[i] = event_kind[j];
                    event_kind[j] = kind_swap;
                end
            end
        end
        for (int i = 0; i < 13; i++) begin
            if (event_kind[i] < 8 && event_time[i] > strobe_at[5])
                continue;
            if (event_time[i] < $realtime)
                $fatal(1, "model_transition_tb: event at %f ns overlaps a strobe", event_time[i]);
            if (event_kind[i] < 8) switch_bit(event_kind[i], event_time[i]);
            else                   strobe(event_kind[i] - 7, event_time[i]);
        end
        $display("done");
        $finish;
    end

endmodule
