#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

struct Failure : std::exception {
    std::string what_text;
    explicit Failure(std::string text) : what_text(std::move(text)) {}
    const char *what() const noexcept override { return what_text.c_str(); }
};

inline std::vector<Case> &cases() {
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const char *name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

inline void fail(const char *file, int line, const std::string &text) {
    throw Failure(std::string(file) + ":" + std::to_string(line) + ": " + text);
}

// One line a case, PASS or FAIL with its name; tests/run_unit.sh counts them.
inline int run_all(const char *suite) {
    int failed = 0;
    for (const auto &c : cases()) {
        try {
            c.body();
            std::printf("PASS %s/%s\n", suite, c.name.c_str());
        } catch (const std::exception &e) {
            std::printf("FAIL %s/%s: %s\n", suite, c.name.c_str(), e.what());
            ++failed;
        }
    }
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_CONCAT2(a, b) a##b
#define CHECK_CONCAT(a, b) CHECK_CONCAT2(a, b)
#define TEST_CASE(name)                                                                 \
    static void CHECK_CONCAT(test_, name)();                                            \
    static check::Register CHECK_CONCAT(register_, name)(#name, CHECK_CONCAT(test_, name)); \
    static void CHECK_CONCAT(test_, name)()

#define CHECK(cond) \
    do { if (!(cond)) check::fail(__FILE__, __LINE__, "expected " #cond); } while (0)

#define CHECK_NEAR(value, expected, tolerance)                                                   \
    do {                                                                                         \
        double v_ = (value), e_ = (expected), t_ = (tolerance);                                  \
        if (!(std::fabs(v_ - e_) <= t_))                                                         \
            check::fail(__FILE__, __LINE__, #value " = " + std::to_string(v_) + ", expected " +  \
                        std::to_string(e_) + " +- " + std::to_string(t_));                        \
    } while (0)

#define CHECK_THROWS(expr)                                                           \
    do {                                                                             \
        bool thrown_ = false;                                                        \
        try { expr; } catch (const std::exception &) { thrown_ = true; }             \
        if (!thrown_) check::fail(__FILE__, __LINE__, "expected " #expr " to throw"); \
    } while (0)

#define TEST_MAIN(suite) \
    int main() { return check::run_all(suite); }
