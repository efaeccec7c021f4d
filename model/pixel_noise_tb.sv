`timescale 1ns / 1ps

// Draws of the trip-noise generator at a fixed interval, written one a line
module pixel_noise_tb;
    real white;
    real flicker;
    real low;
    real high;
    real interval;
    int count;
    int handle;
    string file_name;
    string sources;
    bit use_white;
    bit use_flicker;

    pixel_noise #(.SEED(7)) noise ();

    initial begin
        white = 0.0;
        flicker = 0.0;
        low = 1.0;
        high = 350.0;
        interval = 100e-6;
        count = 1000;
        sources = "white,flicker";
        void'($value$plusargs("white=%f", white));
        void'($value$plusargs("flicker=%f", flicker));
        void'($value$plusargs("low=%f", low));
        void'($value$plusargs("high=%f", high));
        void'($value$plusargs("interval=%f", interval));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("sources=%s", sources));
        if (!$value$plusargs("out=%s", file_name)) $fatal(1, "pixel_noise_tb: give +out=FILE");
        use_white = (sources == "white" || sources == "white,flicker");
        use_flicker = (sources == "flicker" || sources == "white,flicker");

        noise.configure(white, flicker, low, high, 0.0);
        handle = $fopen(file_name, "w");
        if (handle == 0) $fatal(1, "pixel_noise_tb: cannot write %s", file_name);
        for (int k = 1; k <= count; k++) $fdisplay(handle, "%.9e", noise.draw(k * interval, use_white, use_flicker));
        $fclose(handle);
        $finish;
    end
endmodule
