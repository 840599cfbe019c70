// Table interpolation for the models

// Interpolate linearly, holding the end values outside the table
function automatic real interpolate(input real x, input real xs[], input real ys[]);
    if (xs.size() == 0) return 0.0;
    if (x <= xs[0]) return ys[0];
    for (int k = 1; k < xs.size(); k++)
        if (x <= xs[k]) return ys[k - 1] + (x - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1]);
    return ys[xs.size() - 1];
endfunction
