// testbench that prints printed.txt from its run folder, line by line, for tests of the runners
`timescale 1ns/1ps

module echo_lines;

    int    file;
    string line;

    initial begin
        file = $fopen("printed.txt", "r");
        if (file == 0)
            $fatal(1, "printed.txt is missing");
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if (line == "FATAL")
                $fatal(1, "asked to stop");
            $display("%s", line);
        end
        $fclose(file);
        $finish;
    end

endmodule

module bist_tb;
    echo_lines echo ();
endmodule

module reset_tb;
    echo_lines echo ();
endmodule
