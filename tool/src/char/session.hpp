// One interactive ngspice process for one cell at one corner: the circuit is read once,
// then batches of control commands (alter, tran, meas) run in it and their `.meas`
// results come back. A bisection needs the results of one round to write the next; a
// session keeps that to one process per cell and corner instead of one a round.
#pragma once
#include <cstdio>
#include <map>
#include <string>
#include <sys/types.h>

namespace sh::chr {

class Session {
public:
    // Writes DIR/NAME.sp (`circuit`, which must end in .end) and starts `ngspice -p` on it
    // in DIR (one thread: DIR/.spiceinit). The transcript goes to DIR/NAME.log; every
    // batch sent is appended to DIR/NAME.cmd, so `ngspice -p NAME.sp < NAME.cmd` repeats it.
    Session(const std::string& dir, const std::string& name, const std::string& circuit);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Runs control commands (lines) and returns every `name = number` line they printed
    // (lower-case names). Throws std::runtime_error naming the log if ngspice reports a
    // model or netlist error or exits.
    std::map<std::string, double> run(const std::string& commands);
    const std::string& log() const { return log_; }

private:
    std::string dir_, log_, cmd_;
    pid_t pid_ = -1;
    int to_ = -1;          // ngspice's stdin
    FILE* from_ = nullptr; // ngspice's stdout and stderr
    FILE* transcript_ = nullptr;
    int batches_ = 0;
    int status_ = 0;       // ngspice's exit status once it has ended
    void close_all();
};

}  // namespace sh::chr
