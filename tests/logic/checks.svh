int passed = 0;
int failed = 0;

task automatic report;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
        $fatal(1);
    $finish;
endtask

task automatic check(input bit ok, input string what);
    if (ok) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL at %0t ns: %s", $time, what);
    end
endtask
