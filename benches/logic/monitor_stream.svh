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
