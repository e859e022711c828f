// Seeded normal draws (Box-Muller on $random) on the including module's noise_seed.
integer noise_seed;

// each block draws its own stream from the run's +seed
task automatic seed_noise(input int stream);
  int base;
  base = 1;
  void'($value$plusargs("seed=%d", base));
  noise_seed = base * 16 + stream;
endtask

function automatic real normal();
  real u1, u2;
  u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
  u2 = $unsigned($random(noise_seed)) / 4294967296.0;
  return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
endfunction
