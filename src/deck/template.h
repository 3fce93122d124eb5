#pragma once

#include <map>
#include <string>

namespace zoset::deck {

// Replaces every {name} in a template; an unknown or unused name throws
std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& origin);

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

}  // namespace zoset::deck
