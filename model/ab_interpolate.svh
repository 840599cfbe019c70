// Table interpolation for the models

// Interpolate linearly, holding the end values outside the table
// Find the segment by halving, since a linear scan of the 201-point supply table at every 5 ns
// step made a 100 ms run take hours. The segment and the result are those of a scan.
function automatic real interpolate(input real x, input real xs[], input real ys[]);
    int low;
    int high;
    int middle;
    if (xs.size() == 0) return 0.0;
    if (x <= xs[0]) return ys[0];
    if (x > xs[xs.size() - 1]) return ys[xs.size() - 1];

    // Narrow to xs[low] < x <= xs[high]
    low = 0;
    high = xs.size() - 1;
    while (high - low > 1) begin
        middle = (low + high) / 2;
        if (x <= xs[middle]) high = middle;
        else low = middle;
    end
    return ys[low] + (x - xs[low]) * (ys[high] - ys[low]) / (xs[high] - xs[low]);
endfunction
