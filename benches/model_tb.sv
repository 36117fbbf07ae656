// Driver of vdc_model for benches/model.py: one result line for each line of +points=FILE.

module model_tb;

    real vddh, temp_c, iload;
    logic [3:0] trim;
    logic en, sel, buf_en, sink_en;
    real vout, vref, vfb, atest;

    vdc_model dut (.*);

    initial begin
        string path, line;
        int fd, index, line_number, fields, code, enable, select, buffer, sink;
        real supply, temperature, load;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "model_tb: no +points=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
        index = 0;
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            fields = $sscanf(line, "%f %f %f %d %d %d %d %d", supply, temperature, load, code, enable, select,
                             buffer, sink);
            if (fields != 8) $fatal(1, "model_tb: %s line %0d: expected 8 fields, read %0d", path, line_number, fields);
            vddh = supply;
            temp_c = temperature;
            iload = load;
            trim = code[3:0];
            en = enable[0];
            sel = select[0];
            buf_en = buffer[0];
            sink_en = sink[0];
            #1;
            $display("result %0d %.9e %.9e %.9e %.9e", index, vout, vref, vfb, atest);
            index++;
        end
        $fclose(fd);
        $finish;
    end

endmodule
