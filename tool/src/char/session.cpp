#include "char/session.hpp"

#include <cerrno>
#include <csignal>
#include <cstring>
#include <fstream>
#include <mutex>
#include <stdexcept>
#include <thread>
#include <sys/wait.h>
#include <unistd.h>

#include "char/ngspice.hpp"

namespace sh::chr {
namespace {

// A write to a session whose ngspice died must come back as an error, not kill the tool.
void ignore_sigpipe() {
    static std::once_flag once;
    std::call_once(once, [] { std::signal(SIGPIPE, SIG_IGN); });
}

void write_all(int fd, const std::string& s) {
    size_t done = 0;
    while (done < s.size()) {
        ssize_t n = ::write(fd, s.data() + done, s.size() - done);
        if (n < 0 && errno == EINTR) continue;
        if (n <= 0) return;  // ngspice has gone: the reader reports it
        done += static_cast<size_t>(n);
    }
}

}  // namespace

Session::Session(const std::string& dir, const std::string& name, const std::string& circuit)
    : dir_(dir), log_(dir + "/" + name + ".log"), cmd_(dir + "/" + name + ".cmd") {
    ignore_sigpipe();
    write_deck(dir, name, circuit);
    std::ofstream(cmd_, std::ios::trunc);
    transcript_ = std::fopen(log_.c_str(), "w");
    if (!transcript_) throw std::runtime_error(log_ + ": cannot write");
    int in[2], out[2];
    if (pipe(in) != 0 || pipe(out) != 0) throw std::runtime_error(log_ + ": cannot make pipes for ngspice");
    // Everything the child needs is made before fork: it only changes folder, redirects and execs.
    const std::string spname = name + ".sp";
    char* argv[] = {const_cast<char*>("ngspice"), const_cast<char*>("-p"), const_cast<char*>(spname.c_str()), nullptr};
    pid_ = fork();
    if (pid_ < 0) throw std::runtime_error(log_ + ": cannot start ngspice (fork)");
    if (pid_ == 0) {
        if (chdir(dir.c_str()) != 0) _exit(127);
        dup2(in[0], 0);
        dup2(out[1], 1);
        dup2(out[1], 2);
        ::close(in[0]); ::close(in[1]); ::close(out[0]); ::close(out[1]);
        execvp("ngspice", argv);
        _exit(127);
    }
    ::close(in[0]);
    ::close(out[1]);
    to_ = in[1];
    from_ = fdopen(out[0], "r");
    if (!from_) throw std::runtime_error(log_ + ": cannot read ngspice's output");
}

std::map<std::string, double> Session::run(const std::string& commands) {
    const std::string mark = "sh_session_batch_" + std::to_string(++batches_) + "_done";
    const std::string text = commands + (commands.empty() || commands.back() == '\n' ? "" : "\n") + "echo " + mark + "\n";
    {
        std::ofstream c(cmd_, std::ios::app);
        c << text;
    }
    // ngspice answers while it reads: a separate writer keeps both pipes moving.
    std::thread writer(write_all, to_, text);
    std::map<std::string, double> out;
    bool fatal = false, ended = false;
    char* buf = nullptr;
    size_t cap = 0;
    ssize_t n;
    while ((n = getline(&buf, &cap, from_)) > 0) {
        std::fwrite(buf, 1, static_cast<size_t>(n), transcript_);
        std::string line(buf, static_cast<size_t>(n));
        while (!line.empty() && (line.back() == '\n' || line.back() == '\r' || line.back() == ' ')) line.pop_back();
        if (line == mark) { ended = true; break; }
        scan_line(line, out, fatal);
    }
    std::free(buf);
    writer.join();
    std::fflush(transcript_);
    if (!ended) {
        close_all();
        throw std::runtime_error(log_ + ": ngspice stopped before the batch ended (exit " + std::to_string(status_) + ")");
    }
    if (fatal) throw std::runtime_error(log_ + ": ngspice reported an error (model or netlist)");
    return out;
}

void Session::close_all() {
    if (to_ >= 0) { write_all(to_, "quit\n"); ::close(to_); to_ = -1; }
    if (from_) {
        char b[4096];
        while (std::fgets(b, sizeof b, from_)) std::fputs(b, transcript_);  // to EOF, so ngspice is not blocked
        std::fclose(from_);
        from_ = nullptr;
    }
    if (pid_ > 0) {
        int st = 0;
        waitpid(pid_, &st, 0);
        status_ = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
        pid_ = -1;
    }
    if (transcript_) { std::fclose(transcript_); transcript_ = nullptr; }
}

Session::~Session() { close_all(); }

}  // namespace sh::chr
