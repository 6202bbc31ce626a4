// Check counters and tasks of the testbenches

int passed = 0;
int failed = 0;
int missed = 0;

// Count one check, printing a failure
task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL at %0t ns: %s", $time, what);
    end
endtask

// Count one check of a listed miss, printed apart from the failures
task automatic listed(input logic condition, input string what);
    if (condition === 1'b1) begin
        passed++;
    end else begin
        missed++;
        $display("MISS (listed) at %0t ns: %s", $time, what);
    end
endtask
