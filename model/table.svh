// Piecewise-linear lookup, extended linearly past both ends.
function automatic real interpolate(input real x, input real xs [], input real ys []);
  int last;
  last = xs.size() - 1;
  if (x <= xs[0]) return ys[0] + (ys[1] - ys[0]) * (x - xs[0]) / (xs[1] - xs[0]);
  for (int i = 1; i <= last; i++)
    if (x <= xs[i]) return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
  return ys[last] + (ys[last] - ys[last - 1]) * (x - xs[last]) / (xs[last] - xs[last - 1]);
endfunction
