// ==========================================================================
// check.hpp  minimal unit test harness
// ==========================================================================
#pragma once

#include <exception>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

struct Test {
    const char* name;
    void (*body)();
};

inline std::vector<Test>& tests() {
    static std::vector<Test> registered;
    return registered;
}

inline int& failures_in_test() {
    static int count = 0;
    return count;
}

inline const char*& current_test() {
    static const char* name = "";
    return name;
}

struct Register {
    Register(const char* name, void (*body)()) { tests().push_back(Test{name, body}); }
};

inline void fail(int line, const std::string& reason) {
    ++failures_in_test();
    std::cout << "FAIL " << current_test() << " (line " << line << "): " << reason << "\n";
}

template <typename Actual, typename Expected>
void equal(const Actual& actual, const Expected& expected, const char* text, int line) {
    if (actual == expected) return;
    std::ostringstream reason;
    reason << text << "\n  actual:   " << actual << "\n  expected: " << expected;
    fail(line, reason.str());
}

inline std::string text_of(const std::exception& error) {
    return error.what();
}

inline int run_all() {
    int passed = 0;
    int failed = 0;
    for (const Test& test : tests()) {
        current_test() = test.name;
        failures_in_test() = 0;
        try {
            test.body();
        } catch (const std::exception& error) {
            fail(0, std::string("unexpected exception: ") + error.what());
        } catch (...) {
            fail(0, "unexpected exception of unknown type");
        }
        if (failures_in_test() == 0) {
            ++passed;
        } else {
            ++failed;
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define TEST(name)                                          \
    static void name();                                     \
    static const check::Register name##_register(#name, name); \
    static void name()

#define CHECK(...) \
    ((__VA_ARGS__) ? void() : check::fail(__LINE__, "check failed: " #__VA_ARGS__))

#define CHECK_EQUAL(actual, expected) check::equal((actual), (expected), #actual " == " #expected, __LINE__)

// the expression must throw Type with a message holding fragment
#define CHECK_THROWS(Type, expression, fragment)                                                          \
    do {                                                                                                  \
        bool thrown_ = false;                                                                             \
        try {                                                                                             \
            (void)(expression);                                                                           \
        } catch (const Type& error_) {                                                                    \
            thrown_ = true;                                                                               \
            const std::string message_ = check::text_of(error_);                                          \
            if (message_.find(fragment) == std::string::npos) {                                           \
                check::fail(__LINE__, std::string("message of " #expression " lacks '") + (fragment) +     \
                                          "': " + message_);                                              \
            }                                                                                             \
        } catch (const std::exception& error_) {                                                          \
            thrown_ = true;                                                                               \
            check::fail(__LINE__, std::string(#expression " threw another type: ") + error_.what());      \
        }                                                                                                 \
        if (!thrown_) check::fail(__LINE__, #expression " did not throw " #Type);                         \
    } while (false)
