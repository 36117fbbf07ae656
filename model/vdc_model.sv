// Real-number model of the ISSEL-VDC macro. VOUT, VREF, VFB and ATEST follow supply,
// temperature, load, trim code and the test-mode controls at once, with no settling.
// The parameters default to the tt corner, and +vdc_params=FILE replaces all of them.
// An unknown control sets the outputs that it reaches to 0.0, so that a check on them fails.

module vdc_model (
    input  real        vddh,     // pad supply, V
    input  real        temp_c,   // junction temperature, C
    input  real        iload,    // SRAM load current, A
    input  logic [3:0] trim,     // TRIM3..TRIM0, the static tap code
    input  logic       en,       // EN
    input  logic       sel,      // controller output SEL (1 selects VFB)
    input  logic       buf_en,   // controller output BUF_EN
    input  logic       sink_en,  // controller output SINK_EN (adds the 1 mA test sink)
    output real        vout,     // V
    output real        vref,     // V
    output real        vfb,      // V, the selected feedback tap
    output real        atest     // V, into the tester's 1 MOhm; 0.0 while the buffer is off
);

    localparam real TEMP_REF_C = 27.0;  // temperature of the fits' constant terms
    localparam real LINE_VDD = 4.0;     // supply of the loop offset, also the trim supply
    localparam int COUNT = 30;
    localparam int TAP_FIRST = 14;

    // parameters
    real vref_27, vref_tc1, vref_tc2, refdiv_ratio;
    real offset_27, offset_tc1, offset_tc2, line_gain, load_gain;
    real ron, sink_27, sink_tc1, buffer_offset_vref, buffer_offset_vfb;
    real tap_ratio [16];
    bit loaded = 0;

    // Built-in tt parameters, from the model bench's tt run in the CI run of commit a482120 (tag model). Its
    // core runs simulate the extracted core, and its other block runs the schematics.
    initial begin
        string path;
        vref_27 = 2.259806950e+00;
        vref_tc1 = -3.400412783e-04;
        vref_tc2 = 3.204404764e-06;
        refdiv_ratio = 6.501690000e-01;
        offset_27 = 8.863333333e-04;
        offset_tc1 = 6.716035777e-06;
        offset_tc2 = 6.370559078e-08;
        line_gain = 9.828205128e-04;
        load_gain = -1.155128205e-01;
        ron = 4.629690000e+00;
        sink_27 = 9.779245659e-04;
        sink_tc1 = -5.635360535e-07;
        buffer_offset_vref = 3.785150000e-04;
        buffer_offset_vfb = 4.584690000e-04;
        tap_ratio[0] = 0.944445;
        tap_ratio[1] = 0.930556;
        tap_ratio[2] = 0.916667;
        tap_ratio[3] = 0.902779;
        tap_ratio[4] = 0.888890;
        tap_ratio[5] = 0.875001;
        tap_ratio[6] = 0.861112;
        tap_ratio[7] = 0.847224;
        tap_ratio[8] = 0.833335;
        tap_ratio[9] = 0.819446;
        tap_ratio[10] = 0.805557;
        tap_ratio[11] = 0.791668;
        tap_ratio[12] = 0.777779;
        tap_ratio[13] = 0.763890;
        tap_ratio[14] = 0.750002;
        tap_ratio[15] = 0.736113;
        if ($value$plusargs("vdc_params=%s", path)) read_params(path);
        loaded = 1;
    end

    // parameter file
    function automatic string param_name(int index);
        case (index)
            0: return "vref_27";
            1: return "vref_tc1";
            2: return "vref_tc2";
            3: return "refdiv_ratio";
            4: return "offset_27";
            5: return "offset_tc1";
            6: return "offset_tc2";
            7: return "line_gain";
            8: return "load_gain";
            9: return "ron";
            10: return "sink_27";
            11: return "sink_tc1";
            12: return "buffer_offset_vref";
            13: return "buffer_offset_vfb";
            default: return $sformatf("tap_ratio_%0d", index - TAP_FIRST);
        endcase
    endfunction

    task automatic set_param(int index, real value);
        case (index)
            0: vref_27 = value;
            1: vref_tc1 = value;
            2: vref_tc2 = value;
            3: refdiv_ratio = value;
            4: offset_27 = value;
            5: offset_tc1 = value;
            6: offset_tc2 = value;
            7: line_gain = value;
            8: load_gain = value;
            9: ron = value;
            10: sink_27 = value;
            11: sink_tc1 = value;
            12: buffer_offset_vref = value;
            13: buffer_offset_vfb = value;
            default: tap_ratio[index - TAP_FIRST] = value;
        endcase
    endtask

    function automatic int name_index(string name);
        for (int i = 0; i < COUNT; i++)
            if (param_name(i) == name) return i;
        return -1;
    endfunction

    task automatic read_params(string path);
        int fd, line_number, index;
        string line, name, value_text, rest;
        bit seen [COUNT];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "vdc_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            value_text = "";
            rest = "";
            void'($sscanf(line, "%s %s %s", name, value_text, rest));
            if (name == "") continue;
            if (value_text == "" || rest != "")
                $fatal(1, "vdc_model: %s line %0d: expected 'name value'", path, line_number);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "vdc_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "vdc_model: %s line %0d: %s given twice", path, line_number, name);
            if (!is_number(value_text))
                $fatal(1, "vdc_model: %s line %0d: unreadable value '%s'", path, line_number, value_text);
            set_param(index, value_text.atoreal());
            seen[index] = 1;
        end
        $fclose(fd);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "vdc_model: %s gives no %s", path, param_name(i));
    endtask

    // A plain decimal or exponent number, and nothing after it.
    function automatic bit is_number(string text);
        int position, digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    // converter
    real delta_t, vref_core, vrefd, sink_current, load_total, vfb_target;
    real ratio, vout_regulated, vout_dropout, vout_limited, vfb_selected;
    logic on, sink_known, test_known;

    assign on = loaded && en === 1'b1 && !$isunknown(trim);
    assign sink_known = !$isunknown(sink_en);
    assign test_known = !$isunknown({sel, buf_en});
    assign delta_t = temp_c - TEMP_REF_C;

    // VREF over temperature (core run, loaded by the reference divider)
    assign vref_core = vref_27 + vref_tc1 * delta_t + vref_tc2 * delta_t * delta_t;

    // VREFD (reference divider run)
    assign vrefd = refdiv_ratio * vref_core;

    // test sink current at VOUT = 1.8 V (sink run)
    assign sink_current = (sink_en === 1'b1) ? sink_27 + sink_tc1 * delta_t : 0.0;
    assign load_total = iload + sink_current;

    // VFB against VREFD (loop run: offset over temperature, line, load)
    assign vfb_target = vrefd + offset_27 + offset_tc1 * delta_t + offset_tc2 * delta_t * delta_t
                        + line_gain * (vddh - LINE_VDD) + load_gain * load_total;

    // feedback tap of the trim code (divider run)
    assign ratio = tap_ratio[trim];
    assign vout_regulated = vfb_target / ratio;

    // dropout (loop run held in dropout at 3.0 V)
    assign vout_dropout = vddh - load_total * ron;
    assign vout_limited = (vout_regulated < vout_dropout) ? vout_regulated : vout_dropout;

    // outputs
    assign vref = on ? vref_core : 0.0;
    assign vout = (on && sink_known && vout_limited > 0.0) ? vout_limited : 0.0;
    assign vfb = vout * ratio;

    // test buffer onto ATEST (buffer run, tester load)
    assign vfb_selected = sink_known ? vfb + buffer_offset_vfb : 0.0;
    assign atest = !(on && test_known && buf_en === 1'b1) ? 0.0
                   : clamp(sel === 1'b1 ? vfb_selected : vref + buffer_offset_vref, vddh);

    function automatic real clamp(real value, real top);
        if (value > top) return top;
        if (value < 0.0) return 0.0;
        return value;
    endfunction

endmodule
