#include "kit/liberty_parser.h"

#include <zlib.h>

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <sys/stat.h>

#include "error.h"

namespace zoset::kit {

void fail_at(const std::string& path, int line, const std::string& message) {
    throw Error(path + ":" + std::to_string(line) + ": " + message);
}

const Attribute* Group::attribute(std::string_view name) const {
    for (const Attribute& item : attributes)
        if (item.name == name) return &item;
    return nullptr;
}

std::vector<const Group*> Group::children(std::string_view type) const {
    std::vector<const Group*> found;
    for (const Group& child : groups)
        if (child.type == type) found.push_back(&child);
    return found;
}

std::string read_text(const std::string& path) {
    struct stat info {};
    if (stat(path.c_str(), &info) != 0)
        throw Error(path + ": cannot open (" + std::strerror(errno) + ")");
    if (!S_ISREG(info.st_mode)) throw Error(path + ": not a regular file");

    gzFile file = gzopen(path.c_str(), "rb");
    if (!file) throw Error(path + ": cannot open (" + std::strerror(errno) + ")");
    gzbuffer(file, 1 << 18);

    const size_t chunk = 1 << 20;
    std::string text;
    text.reserve(static_cast<size_t>(info.st_size) + chunk);
    for (;;) {
        size_t used = text.size();
        text.resize(used + chunk);
        int count = gzread(file, &text[used], static_cast<unsigned>(chunk));
        text.resize(used + static_cast<size_t>(std::max(count, 0)));
        if (count <= 0) break;
    }

    // A gzip stream cut short reads as far as it goes and only then reports Z_BUF_ERROR
    int code = Z_OK;
    const char* message = gzerror(file, &code);
    std::string detail = message ? message : "";
    if (detail.rfind(path + ": ", 0) == 0) detail.erase(0, path.size() + 2);
    int closed = gzclose_r(file);
    if (code != Z_OK || closed != Z_OK) {
        int line = 1 + static_cast<int>(std::count(text.begin(), text.end(), '\n'));
        if (detail.empty()) detail = "zlib error " + std::to_string(code != Z_OK ? code : closed);
        fail_at(path, line, "gzip data is truncated or damaged after this line (" + detail + ")");
    }
    return text;
}

namespace {

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool is_bare(char c) {
    switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case ';': case ':': case '(': case ')': case '{': case '}': case ',': case '"': case '\\':
        return false;
    default:
        return true;
    }
}

// Drops backslash-newline continuations inside a quoted string
std::string clean(std::string_view raw) {
    if (raw.find('\\') == std::string_view::npos) return std::string(raw);
    std::string out;
    out.reserve(raw.size());
    for (size_t i = 0; i < raw.size(); ++i) {
        if (raw[i] == '\\') {
            size_t next = i + 1;
            while (next < raw.size() && is_space(raw[next])) ++next;
            if (next < raw.size() && raw[next] == '\n') {
                i = next;
                continue;
            }
        }
        out += raw[i];
    }
    return out;
}

class Parser {
public:
    Parser(std::string_view text, const std::string& path, const LibertyOptions& options)
        : text_(text), path_(path), options_(options) {}

    Group parse() {
        skip_blank();
        if (at_end()) fail_at(path_, line_, "no library group in the file");
        Group holder;
        int start = line_;
        statement(&holder, 0);
        if (holder.groups.size() != 1 || !holder.attributes.empty())
            fail_at(path_, start, "the file must hold exactly one top-level group");
        skip_blank();
        if (!at_end())
            fail_at(path_, line_, "text after the end of group '" + holder.groups[0].type + "'");
        return std::move(holder.groups[0]);
    }

private:
    std::string_view text_;
    const std::string& path_;
    const LibertyOptions& options_;
    size_t pos_ = 0;
    int line_ = 1;

    bool at_end() const { return pos_ >= text_.size(); }
    char peek() const { return at_end() ? '\0' : text_[pos_]; }

    std::string shown() const {
        if (at_end()) return "end of file";
        return std::string("'") + text_[pos_] + "'";
    }

    void skip_blank() {
        while (!at_end()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (is_space(c)) {
                ++pos_;
            } else if (c == '\\') {
                size_t next = pos_ + 1;
                while (next < text_.size() && is_space(text_[next])) ++next;
                if (next >= text_.size() || text_[next] != '\n') return;
                pos_ = next + 1;
                ++line_;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string_view::npos) fail_at(path_, line_, "comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + close, '\n'));
                pos_ = close + 2;
            } else {
                return;
            }
        }
    }

    std::string_view bare() {
        size_t start = pos_;
        while (!at_end() && is_bare(text_[pos_])) ++pos_;
        return text_.substr(start, pos_ - start);
    }

    std::string_view quoted() {
        int start_line = line_;
        size_t start = ++pos_;
        while (!at_end()) {
            char c = text_[pos_];
            if (c == '"') {
                std::string_view body = text_.substr(start, pos_ - start);
                ++pos_;
                return body;
            }
            if (c == '\n') break;
            if (c == '\\') {
                size_t next = pos_ + 1;
                while (next < text_.size() && is_space(text_[next])) ++next;
                if (next < text_.size() && text_[next] == '\n') {
                    pos_ = next + 1;
                    ++line_;
                    continue;
                }
                pos_ += 2;
                continue;
            }
            ++pos_;
        }
        fail_at(path_, start_line, "string is not closed on its line");
    }

    std::string_view value(const std::string_view& name, int start) {
        if (peek() == '"') return quoted();
        std::string_view word = bare();
        if (word.empty())
            fail_at(path_, start, "attribute '" + std::string(name) + "' has no value before " + shown());
        return word;
    }

    void statement(Group* parent, int depth) {
        int start = line_;
        std::string_view name = bare();
        if (name.empty()) fail_at(path_, line_, "expected an attribute or group, found " + shown());
        skip_blank();

        char c = peek();
        if (c == ':') {
            ++pos_;
            skip_blank();
            std::string_view text = value(name, start);
            skip_blank();
            if (peek() != ';')
                fail_at(path_, start, "attribute '" + std::string(name) + "' is not ended by ';'");
            ++pos_;
            if (parent && (options_.keep_values || name != "values"))
                parent->attributes.push_back({std::string(name), {clean(text)}, false, start});
            return;
        }
        if (c != '(')
            fail_at(path_, start, "expected ':' or '(' after '" + std::string(name) + "', found " + shown());

        ++pos_;
        std::vector<std::string_view> args;
        for (;;) {
            skip_blank();
            if (at_end()) fail_at(path_, start, "'" + std::string(name) + "(' is not closed");
            char next = peek();
            if (next == ')') {
                ++pos_;
                break;
            }
            if (next == '"') {
                args.push_back(quoted());
            } else {
                std::string_view word = bare();
                if (word.empty())
                    fail_at(path_, line_, "unexpected " + shown() + " in the arguments of '" + std::string(name) + "'");
                args.push_back(word);
            }
            skip_blank();
            if (peek() == ',') ++pos_;
        }
        skip_blank();

        if (peek() == ';') {
            ++pos_;
            if (parent && (options_.keep_values || name != "values")) {
                Attribute item{std::string(name), {}, true, start};
                item.values.reserve(args.size());
                for (std::string_view arg : args) item.values.push_back(clean(arg));
                parent->attributes.push_back(std::move(item));
            }
            return;
        }
        if (peek() != '{')
            fail_at(path_, start, "'" + std::string(name) + "(...)' must be followed by ';' or '{', found " + shown());
        ++pos_;

        Group* stored = nullptr;
        if (parent && (!options_.keep || options_.keep(depth, name, args))) {
            Group child;
            child.type = std::string(name);
            for (std::string_view arg : args) child.names.push_back(clean(arg));
            child.line = start;
            parent->groups.push_back(std::move(child));
            stored = &parent->groups.back();
        }

        for (;;) {
            skip_blank();
            if (at_end()) fail_at(path_, start, "group '" + std::string(name) + "' is not closed");
            if (peek() == '}') {
                ++pos_;
                return;
            }
            statement(stored, depth + 1);
        }
    }
};

}  // namespace

Group parse_liberty(std::string_view text, const std::string& path, const LibertyOptions& options) {
    return Parser(text, path, options).parse();
}

Group read_liberty(const std::string& path, const LibertyOptions& options) {
    std::string text = read_text(path);
    return parse_liberty(text, path, options);
}

}  // namespace zoset::kit
