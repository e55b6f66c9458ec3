// VCO with known band ranges for the bench's tests
`timescale 1ps/1fs

module haulo_vco #(
    parameter integer STEPS = 8
) (
    output real tp,
    output real tn,
    output real outp,
    output real outn,
    input  real vtune,
    input  logic band0,
    input  logic band1,
    input  logic en,
    input  real vdd,
    input  real vss
);

    // ends of each band in GHz, indexed by code, and the curve's shape
    real low_ghz[4];
    real high_ghz[4];
    real shape = 1.0;

    // Read the parameters as name and value pairs. Icarus cannot take a string as a case
    // expression, so the names are compared one by one.
    initial begin
        string  path;
        string  line;
        string  name;
        real    value;
        integer file;
        integer found;

        if (!$value$plusargs("haulo_params=%s", path))
            $fatal(1, "haulo_vco: +haulo_params=PATH is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "haulo_vco: cannot open %s", path);
        while ($fgets(line, file)) begin
            found = $sscanf(line, "%s %f", name, value);
            if (found == 2) begin
                if (name == "low_ghz_00") low_ghz[0] = value;
                else if (name == "high_ghz_00") high_ghz[0] = value;
                else if (name == "low_ghz_01") low_ghz[1] = value;
                else if (name == "high_ghz_01") high_ghz[1] = value;
                else if (name == "low_ghz_10") low_ghz[2] = value;
                else if (name == "high_ghz_10") high_ghz[2] = value;
                else if (name == "low_ghz_11") low_ghz[3] = value;
                else if (name == "high_ghz_11") high_ghz[3] = value;
                else if (name == "shape") shape = value;
                else $fatal(1, "haulo_vco: unknown parameter %s", name);
            end
        end
        $fclose(file);
    end

    // frequency of the selected band
    function automatic real frequency_ghz();
        real position;
        int  code;

        code = {band1, band0};
        position = (vtune - 0.2) / (vdd - vss - 0.4);
        if (position < 0.0) position = 0.0;
        if (position > 1.0) position = 1.0;
        return low_ghz[code] + (high_ghz[code] - low_ghz[code]) * position ** shape;
    endfunction

    // Step the outputs once each half period, which keeps the bench fast.
    real polarity = 1.0;

    initial begin
        tp = 0.0;
        tn = 0.0;
        #1;
        forever begin
            if (en === 1'b1) begin
                polarity = -polarity;
                tp = 0.5 * (vdd + vss) + 0.3 * polarity;
                tn = 0.5 * (vdd + vss) - 0.3 * polarity;
                #(500.0 / frequency_ghz());
            end else begin
                tp = 0.5 * (vdd + vss);
                tn = tp;
                #100;
            end
            outp = tp;
            outn = tn;
        end
    end

endmodule
