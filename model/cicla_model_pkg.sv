// CICLA model support

`timescale 1ps/1ps

package cicla_model_pkg;

  // Reference and simulation grid
  localparam real   F_REF_HZ      = 250.0e6;
  localparam int    REF_PS        = 4000;
  localparam int    TICKS         = 32;
  localparam int    TICK_PS       = REF_PS / TICKS;
  localparam real   TICK_S        = 1.0e-12 * TICK_PS;
  localparam real   REF_S         = 1.0e-12 * REF_PS;
  localparam real   PI            = 3.14159265358979323846;

  // Logic outputs reach the oscillators and the counter this long after the
  // clock edge. The value lies off the tick grid, so that a changed code is
  // never read in the same time step that it is written.
  localparam int    CODE_DELAY_PS = 240;

  // Table sizes
  localparam int    BANDS         = 32;
  localparam int    TRIMS         = 32;
  localparam int    MAX_FINE      = 64;

  // Draw from xorshift64*, the same sequence in every simulator
  function automatic longint unsigned next_state(input longint unsigned state);
    longint unsigned x;
    x = state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  function automatic real uniform(input longint unsigned state);
    longint unsigned scrambled;
    scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Spread a seed and a stream number into a non-zero state
  function automatic longint unsigned seed_state(input int seed, input int stream);
    longint unsigned z;
    z = 64'h9E3779B97F4A7C15 * (64'(unsigned'(seed)) + 64'd1) + 64'hBF58476D1CE4E5B9 * 64'(stream + 1);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 64'd0) ? 64'd1 : z;
  endfunction

  // Draw a unit Gaussian by Box-Muller from a state and its successor. The
  // caller moves its state on by two with next_state first, so that the state
  // is read before it is written.
  function automatic real gaussian(input longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(next_state(state));
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Open one block's parameter file
  function automatic int open_params(input string folder, input string block);
    int fd;
    fd = $fopen({folder, "/", block, ".txt"}, "r");
    if (fd == 0) $fatal(1, "cannot open model parameters %s/%s.txt", folder, block);
    return fd;
  endfunction

  // Read a key and its value count, which must be the expected ones
  function automatic void expect_key(input int fd, input string block, input string key,
                                     input int count);
    string found;
    int    values;
    if ($fscanf(fd, "%s %d", found, values) != 2)
      $fatal(1, "%s parameters: key %s is missing", block, key);
    if (found != key)
      $fatal(1, "%s parameters: found key %s where %s belongs", block, found, key);
    if (values != count)
      $fatal(1, "%s parameters: %s has %0d values, %0d expected", block, key, values, count);
  endfunction

  // Read the count of an array whose length the file sets
  function automatic int array_key(input int fd, input string block, input string key,
                                   input int most);
    string found;
    int    count;
    if ($fscanf(fd, "%s %d", found, count) != 2)
      $fatal(1, "%s parameters: key %s is missing", block, key);
    if (found != key)
      $fatal(1, "%s parameters: found key %s where %s belongs", block, found, key);
    if (count < 1 || count > most)
      $fatal(1, "%s parameters: %s has %0d values, 1 to %0d allowed", block, key, count, most);
    return count;
  endfunction

  function automatic real read_value(input int fd, input string block, input string key);
    real value;
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "%s parameters: a value of %s is missing or garbled", block, key);
    return value;
  endfunction

  function automatic real read_scalar(input int fd, input string block, input string key);
    expect_key(fd, block, key, 1);
    return read_value(fd, block, key);
  endfunction

  // Check that nothing follows the last key
  function automatic void close_params(input int fd, input string block);
    string extra;
    if ($fscanf(fd, "%s", extra) == 1)
      $fatal(1, "%s parameters: unread entry %s", block, extra);
    $fclose(fd);
  endfunction

endpackage
