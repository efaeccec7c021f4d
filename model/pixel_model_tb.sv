`timescale 1ns / 1ps

// Pixels under one constant photocurrent, each read periodically from its own phase, with their
// trip times written out
module pixel_model_tb #(
    parameter int PIXELS = 8,
    parameter int SEED = 1
);
    real photocurrent;
    real pd_start;
    real stop_s;
    real read_period;
    real read_width;
    real read_phase;
    real read_spacing;
    real trace_step;
    real trace_start;
    int trace_pixel;
    int resets;
    int trip_file;
    int trace_file;
    int trips[PIXELS];
    string file_name;

    logic select[PIXELS];
    logic rst[PIXELS];
    real pd[PIXELS];
    real source[PIXELS];

    initial begin
        photocurrent = 1e-9;
        pd_start = 0.75;
        stop_s = 1e-3;
        resets = 0;
        read_period = 0.0;
        read_width = 3e-6;
        read_phase = 20e-6;
        read_spacing = 0.0;
        trace_step = 0.0;
        trace_start = 0.0;
        trace_pixel = 0;
        void'($value$plusargs("photocurrent=%f", photocurrent));
        void'($value$plusargs("pd_start=%f", pd_start));
        void'($value$plusargs("stop=%f", stop_s));
        void'($value$plusargs("resets=%d", resets));
        void'($value$plusargs("read_period=%f", read_period));
        void'($value$plusargs("read_width=%f", read_width));
        void'($value$plusargs("read_phase=%f", read_phase));
        void'($value$plusargs("read_spacing=%f", read_spacing));
        void'($value$plusargs("trace_step=%f", trace_step));
        void'($value$plusargs("trace_start=%f", trace_start));
        void'($value$plusargs("trace_pixel=%d", trace_pixel));
        trip_file = 0;
        trace_file = 0;
        if ($value$plusargs("trips=%s", file_name)) begin
            trip_file = $fopen(file_name, "w");
            if (trip_file == 0) $fatal(1, "pixel_model_tb: cannot write %s", file_name);
        end
        if ($value$plusargs("trace=%s", file_name)) begin
            trace_file = $fopen(file_name, "w");
            if (trace_file == 0) $fatal(1, "pixel_model_tb: cannot write %s", file_name);
        end
        #(stop_s * 1e9);
        finish();
    end

    task automatic finish();
        int least;
        least = trips[0];
        for (int i = 1; i < PIXELS; i++) if (trips[i] < least) least = trips[i];
        if (trip_file != 0) $fclose(trip_file);
        if (trace_file != 0) $fclose(trace_file);
        $display("pixel_model_tb: at least %0d trips on each of %0d pixels in %.6e s", least, PIXELS, $realtime * 1e-9);
        $finish;
    endtask

    for (genvar i = 0; i < PIXELS; i++) begin : pixels
        pixel_model #(.SEED(SEED + i)) pixel (
            .photocurrent(photocurrent),
            .pd_start(pd_start),
            .select(select[i]),
            .rst(rst[i]),
            .pd(pd[i]),
            .source(source[i])
        );

        // reads
        initial begin
            select[i] = 0;
            #1;
            if (read_period > 0.0) begin
                #((read_phase + i * read_spacing) * 1e9 - 1.0);
                forever begin
                    select[i] = 1;
                    #(read_width * 1e9);
                    select[i] = 0;
                    #((read_period - read_width) * 1e9);
                end
            end
        end

        // The model's own trip time is written, because $realtime here is rounded to the time unit.
        initial begin
            trips[i] = 0;
            forever begin
                @(posedge rst[i]);
                trips[i]++;
                if (trip_file != 0) $fdisplay(trip_file, "%0d %.12e", i, pixel.fire_time);
                if (resets > 0 && trips[i] >= resets) begin
                    bit all_done;
                    all_done = 1;
                    for (int j = 0; j < PIXELS; j++) if (trips[j] < resets) all_done = 0;
                    if (all_done) finish();
                end
            end
        end
    end

    initial begin
        #2;
        if (trace_start > 0.0) #(trace_start * 1e9);
        if (trace_step > 0.0 && trace_file != 0)
            forever begin
                $fdisplay(trace_file, "%.9e %.6f %.6f %0d %0d", $realtime * 1e-9, pd[trace_pixel], source[trace_pixel],
                          rst[trace_pixel], select[trace_pixel]);
                #(trace_step * 1e9);
            end
    end
endmodule
