// ==============================================================================
// mdll_run.sv  --  stand-in model run for the loop bench's tests
// ==============================================================================
`timescale 1ps/1ps

module mdll_run;
    real    ref_mhz, step_ps, vctl_start;
    integer cycles, step_cycle, band, k;

    initial begin
        if (!$value$plusargs("ref_mhz=%f", ref_mhz)) $fatal(1, "ref_mhz not given");
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
        if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = -1;
        if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 0.0;
        if (!$value$plusargs("manual_band=%d", band)) band = 0;
        if (!$value$plusargs("vctl_start=%f", vctl_start)) vctl_start = 1.2;

        // first comparison at cycle 4, then a first-order tail of alpha 0.25 after the step
        for (k = 0; k < cycles; k = k + 1) begin
            if (k < 4)
                $display("cycle %0d t_ns %0.3f err_ps nan vctl %0.4f band %0d trim 0 state ACQUIRE lock 0 edges 8",
                         k, 1e3 * k / ref_mhz, vctl_start, band);
            else if (step_cycle < 0 || k < step_cycle)
                $display("cycle %0d t_ns %0.3f err_ps 1.5 vctl %0.4f band %0d trim 0 state LOCKED lock 1 edges 8",
                         k, 1e3 * k / ref_mhz, vctl_start, band);
            else
                $display("cycle %0d t_ns %0.3f err_ps %0.3f vctl %0.4f band %0d trim 0 state LOCKED lock 1 edges 8",
                         k, 1e3 * k / ref_mhz, 1.5 + step_ps * (k == step_cycle ? 1.0 : 0.25 * 0.75 ** (k - step_cycle - 1)),
                         vctl_start, band);
        end
        $display("final state LOCKED lock 1 no_band 0 loss_of_lock 0 band %0d trim 0 count 100 lock_cycle 20 assertion_failures 0",
                 band);
        $finish;
    end
endmodule
