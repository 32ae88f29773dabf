// Testbench exit with a status, so the summary line stays the last line printed
#include <cstdio>
#include <cstdlib>

extern "C" void tvn_exit(int status) {
  std::fflush(stdout);
  std::exit(status);
}
