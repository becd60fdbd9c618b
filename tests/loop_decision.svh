// The directed loop's decision at a clock counted from the forced reversal: low until the first
// crossing, then alternating every eighth of `total` clocks over four periods, the last
// half-period taking the remainder so that any count is reachable, and on at that rate after.
// Shared by the controller's directed test and the self-checking bench's directed cases.
function automatic logic loop_decision(integer index, integer total, integer first);
    integer half, edge_number;
    if (index < first) return 1'b0;
    index = index - first;
    half = total / 8;
    if (index >= total) edge_number = 8 + (index - total) / half;
    else edge_number = index / half > 7 ? 7 : index / half;
    return edge_number % 2 == 0;
endfunction
