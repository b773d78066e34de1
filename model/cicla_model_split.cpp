// CICLA model run split

#include <cstdio>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

// Split the run in two at this point. The child goes on as branch 0 and ends
// the way the script says, while the parent waits for it and then goes on as
// branch 1, so only one process runs at a time. Both branches carry the whole
// state of the model, noise generators included. Returns the branch, or -1
// when the fork failed or the first branch did not exit cleanly.
extern "C" int cicla_model_split() {
    std::fflush(nullptr);
    pid_t child = fork();
    if (child < 0) return -1;
    if (child == 0) return 0;
    int status = 0;
    if (waitpid(child, &status, 0) != child) return -1;
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) return -1;
    return 1;
}
