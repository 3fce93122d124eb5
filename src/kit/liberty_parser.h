#pragma once

#include <functional>
#include <string>
#include <string_view>
#include <vector>

namespace zoset::kit {

// Simple attributes (name : value ;) hold one value, complex ones (name(a, b);) their arguments
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute* attribute(std::string_view name) const;
    std::vector<const Group*> children(std::string_view type) const;
};

// Decides whether a group is stored, from its depth (0 for library), type and names.
// The children of a group that is not stored are parsed for syntax only.
using GroupFilter =
    std::function<bool(int depth, std::string_view type, const std::vector<std::string_view>& names)>;

struct LibertyOptions {
    GroupFilter keep;          // empty keeps every group
    bool keep_values = false;  // table values are dropped unless asked for
};

// Whole text of a plain or gzipped file
std::string read_text(const std::string& path);

// Parses the single top-level group of a Liberty file
Group read_liberty(const std::string& path, const LibertyOptions& options = {});
Group parse_liberty(std::string_view text, const std::string& path, const LibertyOptions& options = {});

[[noreturn]] void fail_at(const std::string& path, int line, const std::string& message);

}  // namespace zoset::kit
