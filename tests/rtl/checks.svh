// Pass and fail tally

int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string what);
  if (condition)
    passed++;
  else begin
    failed++;
    $display("  MISS %s", what);
  end
endtask

// Print the tally, and stop with a failing exit code under vvp -N when anything missed
task automatic finish_test;
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0)
    $stop;
  $finish;
endtask
