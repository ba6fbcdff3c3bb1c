// Shared by the model's test benches: each check prints one line that tests/model/run.tcl
// counts, `check NAME ok` or `check NAME FAILED: ...`, and a bench ends with `checks done`.
int n_failed = 0;

task automatic near(input string name, input real got, input real want, input real tol);
    if (got - got == 0.0 && (got - want <= tol) && (want - got <= tol))
        $display("check %s ok", name);
    else begin
        n_failed++;
        $display("check %s FAILED: got %.9g, want %.9g within %.3g", name, got, want, tol);
    end
endtask

task automatic done();
    $display("checks done");
    $finish;
endtask
