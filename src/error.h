#pragma once

#include <stdexcept>
#include <string>

namespace zoset {

// Every failure that must stop a job or a command
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace zoset
