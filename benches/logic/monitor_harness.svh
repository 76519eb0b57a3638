logic clk = 1'b0;
logic rst = 1'b1;
logic sign;
logic mag;
logic sign_q;
logic mag_q;
logic [12:0] count;
logic valid;
logic in_band;
logic lock;

agc_monitor dut (.*);

always #5 clk = ~clk;

logic [1:0] stream [0:LIMIT-1];
string stream_path;

// lines are counted first, as $readmemh only warns about a short file
task automatic read_stream(output integer lines);
    integer file;
    string line;
    string word;

    file = $fopen(stream_path, "r");
    if (file == 0)
        $fatal(1, "cannot open %s", stream_path);
    lines = 0;
    while ($fgets(line, file) > 0)
        if ($sscanf(line, "%s", word) == 1 && word.substr(0, 1) != "//")
            lines++;
    $fclose(file);
    if (lines < 1 || lines > LIMIT)
        $fatal(1, "%s holds %0d samples", stream_path, lines);

    $readmemh(stream_path, stream, 0, lines - 1);
    for (int index = 0; index < lines; index++)
        if ($isunknown(stream[index]))
            $fatal(1, "%s: sample %0d is unknown or unread", stream_path, index);
endtask
