// =============================================================================
// enable_windows.svh  switch enable windows, checked at every instant
// =============================================================================
// Included inside a testbench that has the clocks, the true-level enables,
// SETTLE and a fail(label, what) task.

always @(s_in, s_fb, s_rp, s_rm, s_rn, phi1, phi1e, phi2) begin
    #SETTLE;
    if ((s_in || s_fb) && (s_rp || s_rm || s_rn))
        fail("monitor", "a sampling switch and a reference switch are on together");
    if (s_rp + s_rm + s_rn > 1)
        fail("monitor", "two reference switches are on");
    if ((s_rp || s_rm || s_rn) && !(phi2 && !phi1 && !phi1e))
        fail("monitor", "a reference switch is on outside phi2 alone");
    if ((s_in && !(phi1 && !phi2)) || (s_fb && !(phi1e && !phi2)))
        fail("monitor", "a sampling switch is on outside its phase");
end
