// gt_seq benches: stimulus helpers
//
// Included inside a bench module that declares `int seed`, the inputs clk, pd, fr, ovr1 and ovr2,
// HALF and STEP (ns), the counts checks and failures, and a task check() of the outputs.

// nearest even picosecond, x >= 0
function automatic real grid(input real x);
    return 0.002 * $rtoi(x / 0.002 + 0.5);
endfunction

function automatic int urand(input int lo, input int hi);
    return lo + int'($unsigned($random(seed)) % (hi - lo + 1));
endfunction

function automatic real frand(input real lo, input real hi);
    return lo + (hi - lo) * ($unsigned($random(seed)) % 1000001) / 1.0e6;
endfunction

// check() 1 ps after every input change
int nchg = 0, chg_d = 0;
always @(pd or clk or fr or ovr1 or ovr2) begin
    nchg++;
    chg_d <= #0.001 nchg;
end
always @(chg_d) check();

// one half period of CLK32, checked 1 ps before the edge
task automatic half();
    #(HALF - 0.001) check();
    #0.001 clk = ~clk;
endtask

// clock stopped where it is for m steps of STEP, checked 1 ps before each
task automatic stop(input int m);
    repeat (m) begin
        #(STEP - 0.001) check();
        #0.001;
    end
endtask

// the figures, last: no figure if the bench stops short
task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
endtask
